* a resistor with no value
R1 top mid
V1 top 0 1
