* fawave second simulation: one point of {{cell}} on a fixed fine step
.lib "{{models}}" {{process}}
.include "{{netlist}}"
.temp {{temperature}}
.option reltol=1e-5 nomod

vpwr VPWR 0 {{vdd}}
vpb VPB 0 {{vdd}}
vgnd VGND 0 0
vnb VNB 0 0
vin {{input}} 0 pwl(0 {{from}} {{start}} {{from}} {{end}} {{to}})
vside {{side}} 0 {{side_level}}
xdut A B VGND VNB VPB VPWR Y {{cell}}
cload Y 0 {{load}}

.control
set noaskquit
set wr_singlescale
tran {{step}} {{stop}} 0 {{step}}
wrdata {{waveform}} v({{input}}) v(y) i(vin)
.endc
.end
