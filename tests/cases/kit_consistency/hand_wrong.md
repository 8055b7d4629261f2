<!-- entry: hd ss_100C_1v60 stand_in__inv_1 cell_rise A 0 1 +25.000 -->
The sign of this stand-in is swapped, so the generator must refuse it.
