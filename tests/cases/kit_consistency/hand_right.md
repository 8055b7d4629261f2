<!-- entry: hd ss_100C_1v60 stand_in__inv_1 cell_rise A 0 1 -25.000 -->
A stand-in hand check: 30 ps against 40 ps is -25 %.
