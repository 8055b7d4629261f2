<!-- entry: hd ss_100C_1v60 stand_in__inv_1 cell_rise A 0 1 +25.000 -->
A stand-in hand check: 125.0 ps against 100.0 ps is +25 %.
