* session runner case: a transient that the deck's own "stop when" ends
vin in 0 pwl(0 0 1n 0 1.1n 1)
r1 in out 1k
c1 out 0 1p
.control
set noaskquit
destroy all
stop when v(out) > 0.99
tran 1p 20n
meas tran t50 when v(out)=0.5 rise=1
let tend = time[length(time) - 1]
print t50 tend
.endc
.end
