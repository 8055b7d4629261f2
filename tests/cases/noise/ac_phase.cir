* an AC source with a phase, which is not taken as a DC value
V1 a 0 AC 1 0.8
R1 a 0 1k
