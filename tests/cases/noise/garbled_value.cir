* a resistor value with a stray tail
V1 top 0 1
R1 top mid 4k7x1
R2 mid 0 1k
