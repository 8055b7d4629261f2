* one nfet_01v8 as a cell, for the terminal admittance and channel density tests
.subckt one_nfet d g s b
X0 d g s b sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
.ends
