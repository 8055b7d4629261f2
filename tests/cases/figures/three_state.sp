* fawave second simulation: points of the three-state output Z of {{cell}} on a fixed fine step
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
xdut A TE VGND VNB VPB VPWR Z {{cell}}
cload Z 0 1f

* Every run of this deck starts Z at the rail its edge leaves. With TE low the node floats and
* the operating point holds it there; with TE high the driver holds it at that level anyway.
.ic v(z)={{z_start}}

.control
set noaskquit
set wr_singlescale
{{runs}}
.endc
.end
