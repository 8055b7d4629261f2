* a diode whose model is missing
I1 0 a 1m
D1 a 0 dmissing
