<!-- entry: hd ff_n40C_1v95 sky130_fd_sc_hd__inv_1 cell_rise A 5 8 +29.620 -->
The entry is hd inv_1 cell_rise at ff_n40C_1v95, at slew 0.122474 ns and load 0.0108888 pF, which is the kit's index (3, 3) counted from 0 and position (5, 8) of our 17 by 23 grid, where signoff's reference CSV lists it. The kit's table in sky130_fd_sc_hd__ff_n40C_1v95.lib gives 0.1062818 ns in row 4, column 4. Our table in build/kit/lib/sky130_fd_sc_hd__ff_n40C_1v95.lib gives 0.1377629 ns in row 6, column 9. The error is (0.1377629 - 0.1062818) / 0.1062818 = 0.0314811 / 0.1062818 = +29.620 %.
