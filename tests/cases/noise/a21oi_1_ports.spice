* the ports of hd a21oi_1 and no devices, enough for fawave noise to reach its arc choice
.subckt sky130_fd_sc_hd__a21oi_1 A1 A2 B1 VGND VNB VPB VPWR Y
.ends
