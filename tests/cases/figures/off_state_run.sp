* {{label}}
destroy all
alter @va[pwl] = [ 0 {{a_level}} 1e-9 {{a_level}} ]
alter @vte[pwl] = [ 0 {{te_level}} 1e-9 {{te_level}} ]
alter @vz[pwl] = [ 0 {{from}} {{start}} {{from}} {{end}} {{to}} ]
tran {{step}} {{stop}} 0 {{step}}
wrdata {{waveform}} i(vz)
