* Magic marks a floating net with an inline comment, which the reader drops
.subckt floating A Y VGND VNB
X0 Y A VGND VNB sky130_fd_pr__nfet_01v8 ad=0.1 pd=1.2
+ as=0.1 ps=1.2 w=0.65 l=0.15
C0 a_1_2# VNB 0.0165f $ **FLOATING
.ends
