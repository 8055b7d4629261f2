* Resistor, capacitor and Monte Carlo sections only
.lib ll
.include rescap/res_low__cap_low.spice
.endl ll

.lib mc
.param MC_PR_SWITCH=1
.endl mc
