* fawave second simulation: charge of the three-state output Z of {{cell}} driven by an ideal source
.lib "{{models}}" {{process}}
.include "{{netlist}}"
.temp {{temperature}}
.option reltol=1e-5 nomod

vpwr VPWR 0 {{vdd}}
vpb VPB 0 {{vdd}}
vgnd VGND 0 0
vnb VNB 0 0
va A 0 pwl(0 0 1e-9 0)
vte TE 0 pwl(0 0 1e-9 0)
vz Z 0 pwl(0 0 1e-9 0)
xdut A TE VGND VNB VPB VPWR Z {{cell}}

.control
set noaskquit
set wr_singlescale
{{runs}}
.endc
.end
