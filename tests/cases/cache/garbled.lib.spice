* cache key case: an .include without its file
.lib tt
.include
.endl tt
