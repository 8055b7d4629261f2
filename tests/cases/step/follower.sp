* step rule case: the output follows the input exactly, so the output edge from 10 to 90 % of the
* supply is 0.8 of the ramp at any time step, and the sweep template's rule can be tried at its limit
va a 0 pwl(0 0 1e-9 0)
ey y 0 a 0 1
cload y 0 1f

.control
set noaskquit
{{sweeps}}
.endc
.end
