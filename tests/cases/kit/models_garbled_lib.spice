* A .lib line with no section name
.lib tt
.include continuous/parameters_fet_tt.spice
.endl tt

.lib
.include continuous/parameters_fet_ss.spice
.endl
