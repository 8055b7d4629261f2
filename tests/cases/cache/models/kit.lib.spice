* cache key case: a model library with two sections that share a third

.lib tt
.param corner_factor=1
.include "tt/parameters.spice"
.lib "kit.lib.spice" common
.endl tt

.lib ss
.param corner_factor=1
.include ss/parameters.spice
.lib "kit.lib.spice" common
.endl ss

.lib common
.include "shared/models.spice"
.endl common
