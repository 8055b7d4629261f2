* Combined model file in the layout of the kit's: transistor corners, resistor and
* capacitor corners, mismatch corners and a Monte Carlo section

.lib tt
.include continuous/parameters_fet_tt.spice
.endl tt

.lib sf
.include continuous/parameters_fet_sf.spice
.endl sf

.LIB ff
.include continuous/parameters_fet_ff.spice
.endl ff

.lib ss
.lib "corners.spice" ss
.endl ss

.lib fs
.include continuous/parameters_fet_fs.spice
.endl fs

.lib ll
.include rescap/res_low__cap_low.spice
.endl ll

.lib hh
.include rescap/res_high__cap_high.spice
.endl hh

.lib tt_mm
.param MC_MM_SWITCH=1
.endl tt_mm

.lib mc
.param MC_PR_SWITCH=1
.endl mc
