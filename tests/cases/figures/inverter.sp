* fawave second simulation: one falling input edge of {{cell}} at {{corner}} on a fixed fine step
.lib "{{models}}" {{process}}
.include "{{netlist}}"
.temp {{temperature}}
.option reltol=1e-5

vpwr VPWR 0 {{vdd}}
vpb VPB 0 {{vdd}}
vgnd VGND 0 0
vnb VNB 0 0
vin A 0 pwl(0 {{vdd}} {{start}} {{vdd}} {{end}} 0)
xdut A VGND VNB VPB VPWR Y {{cell}}
cload Y 0 {{load}}

.control
set noaskquit
tran {{step}} {{stop}} 0 {{step}}
meas tran input_at when v(a)={{input_level}} fall=1
meas tran output_at when v(y)={{output_level}} rise=1
meas tran lower_at when v(y)={{lower_level}} rise=1
meas tran upper_at when v(y)={{upper_level}} rise=1
.endc
.end
