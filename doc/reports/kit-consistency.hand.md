<!-- entry: hdll ss_n40C_1v44 sky130_fd_sc_hdll__inv_1 cell_rise A 5 4 +32.579 -->
The entry is hdll inv_1 cell_rise from A at ss_n40C_1v44, at slew 0.223607 ns and load 0.0088865 pF. This is the kit's index (3, 3) counted from 0 and position (5, 4) of our 15 by 11 grid, where signoff's reference CSV lists it (build/signoff/kit-hdll/models/reference.ss_n40C_1v44.csv, line 506, index "5 4"). The values were read from the two Liberty files as follows.

- The kit's file is $PDK_ROOT/sky130_fd_sc_hdll/nldm/sky130_fd_sc_hdll__ss_n40C_1v44.lib.gz. In its decompressed text the cell starts on line 73385 and its cell_rise ("del_1_7_7") on line 73464, with a 7 by 7 table. Slew 0.223607 is the fourth value of index_1 and load 0.0088865 the fourth of index_2, so the entry is row 4, column 4 (line 73470), which gives 0.3033097 ns.
- Our file is build/kit/lib/sky130_fd_sc_hdll__ss_n40C_1v44.lib. The cell starts on line 813 and its cell_rise ("del_1_15_11") on line 856. Slew 0.223607 is the sixth value of index_1 and load 0.0088865 the fifth of index_2, so the entry is row 6, column 5 (line 864), which gives 0.4021235 ns.

The error is (0.4021235 - 0.3033097) / 0.3033097 = 0.0988138 / 0.3033097 = +32.579 %. The reference CSV holds the same entry as 402.124 ps against 303.31 ps.
