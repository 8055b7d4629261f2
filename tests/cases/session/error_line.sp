* session runner case: a command that fails prints an Error line
vin in 0 pwl(0 0 1n 0 1.1n 1)
r1 in out 1k
c1 out 0 1p
.control
set noaskquit
alter r9 = 2k
destroy all
tran 1p 10n
meas tran t50 when v(out)=0.5 rise=1
print t50
.endc
.end
