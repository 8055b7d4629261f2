* Typical section only
.lib tt
.include continuous/parameters_fet_tt.spice
.endl tt
