* cache key case: mobility factor
.param mobility_factor=1
