* {{label}}
destroy all
alter @va[pwl] = [ {{a_wave}} ]
alter @vte[pwl] = [ {{te_wave}} ]
alter cload = {{load}}
tran {{step}} {{stop}} 0 {{step}}
wrdata {{waveform}} v(a) v(te) v(z)
