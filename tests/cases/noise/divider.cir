* divider of the solver tests, at 300 K
V1 top 0 DC 1
R1 top mid 47k
R2 mid 0 2.2k
RQ mid 0 1meg noisy=0
.temp 26.85
.end
