* cache key case: typical parameters
.param vth_shift=0
.include "../shared/mobility.spice"
