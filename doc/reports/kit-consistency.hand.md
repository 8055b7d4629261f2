<!-- entry: hd ff_n40C_1v95 sky130_fd_sc_hd__inv_1 cell_rise A 3 3 +29.620 -->
The entry is hd inv_1 cell_rise at ff_n40C_1v95, kit index (3, 3) counted from 0, that is slew 0.122474 ns and load 0.0108888 pF. The kit's table in sky130_fd_sc_hd__ff_n40C_1v95.lib gives 0.1062818 ns in row 4, column 4. Our table in build/kit/lib/sky130_fd_sc_hd__ff_n40C_1v95.lib holds the same slew and load at positions 6 and 9 of its 17 by 23 grid, with 0.1377629 ns. The error is (0.1377629 - 0.1062818) / 0.1062818 = 0.0314811 / 0.1062818 = +29.620 %.
