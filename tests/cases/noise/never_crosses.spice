* a stand-in cell whose output stays between 0.2 and 0.38 V for any input from 0 to 1.8 V
.subckt never_crosses A Y VPWR VGND
BY Y VGND V = 0.2 + 0.1 * V(A)
.ends
