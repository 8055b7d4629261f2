* a DC value given twice
V1 a 0 1 DC 2
R1 a 0 1k
