* a cell netlist with a card the noise model does not take (line 4)
.subckt resistor_card A Y VGND VNB
X0 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
R0 Y VGND 1k
.ends
