* A stand-in for hd inv_1 with the kit's ports, not a transistor netlist: Y is VPWR less A, through
* a resistor of {{resistance}} ohm into the load. With 1 ohm the output follows the input exactly, so its
* transition equals the input slew at every point; with 1 Mohm the output settles in 3.9 R C, so a
* load sets how many longer runs a point needs. In a run of
* SweepSplit.NineHundredAndNinetyNinePointsRunInTwoSweepsOfOneSession on 2026-12-20 (one core, others
* busy), 999 points of both arcs took 37 s with the model load, about 17 ms a point.
.subckt sky130_fd_sc_hd__inv_1 A VGND VNB VPB VPWR Y
em m VGND VPWR A 1
rout m Y {{resistance}}
.ends
