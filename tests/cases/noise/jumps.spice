* a stand-in cell whose output jumps from 0 to 1.8 V at 0.9 V in, so no input puts it within 10 uV of 0.9 V
.subckt jumps A Y VPWR VGND
BY Y VGND V = V(A) > 0.9 ? 1.8 : 0
.ends
