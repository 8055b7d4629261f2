* a bipolar transistor, which the solver does not model
V1 c 0 1
Q1 c b 0 npn
