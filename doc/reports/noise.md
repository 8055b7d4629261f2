# Noise of xnor2_1 at its switching bias

This report is written by doc/reports/noise.py from the reports that `fawave noise --check` wrote at 42de832 in signoff's noise benches (signoff run signoff/hd.toml --only spec, then signoff/hdll.toml) on the libraries that fawave char wrote for xnor2_1 at f2d76e8, one run per twin and corner. Each run takes the arc A to Y, B=0, the band 1000 to 1e+10 Hz at 20 points a decade, and the middle slew and load of the kit's grid for that arc. The method is in doc/noise.md.

## Figures

| cell | corner | bias (V) | slew (ns) | load (fF) | RMS noise (mV) | jitter, Y rise (ps) | jitter, Y fall (ps) |
|---|---|---|---|---|---|---|---|
| sky130_fd_sc_hd__xnor2_1 | tt_025C_1v80 | 0.787938 | 0.122474 | 5.8987 | 16 | 2.621 | 0.8895 |
| sky130_fd_sc_hd__xnor2_1 | tt_100C_1v80 | 0.820397 | 0.122474 | 6.0519 | 11.72 | 1.825 | 0.7754 |
| sky130_fd_sc_hdll__xnor2_1 | tt_025C_1v80 | 0.768308 | 0.122474 | 4.7966 | 16.81 | 2.702 | 0.8042 |
| sky130_fd_sc_hdll__xnor2_1 | tt_100C_1v80 | 0.791431 | 0.122474 | 4.7966 | 14.01 | 2.246 | 0.7968 |

The three largest device shares of the output density at 1 kHz, 1 MHz and 1 GHz:

| cell | corner | 1 kHz | 1 MHz | 1 GHz |
|---|---|---|---|---|
| sky130_fd_sc_hd__xnor2_1 | tt_025C_1v80 | X9 (nfet_01v8) 98.4 %, X0 (pfet_01v8_hvt) 1.6 %, X4 (nfet_01v8) 0.0 % | X9 (nfet_01v8) 98.4 %, X0 (pfet_01v8_hvt) 1.5 %, X4 (nfet_01v8) 0.0 % | X9 (nfet_01v8) 81.7 %, X0 (pfet_01v8_hvt) 17.0 %, X4 (nfet_01v8) 0.9 % |
| sky130_fd_sc_hd__xnor2_1 | tt_100C_1v80 | X9 (nfet_01v8) 98.1 %, X0 (pfet_01v8_hvt) 1.9 %, X4 (nfet_01v8) 0.0 % | X9 (nfet_01v8) 98.2 %, X0 (pfet_01v8_hvt) 1.7 %, X4 (nfet_01v8) 0.0 % | X9 (nfet_01v8) 84.7 %, X0 (pfet_01v8_hvt) 14.5 %, X4 (nfet_01v8) 0.5 % |
| sky130_fd_sc_hdll__xnor2_1 | tt_025C_1v80 | X3 (nfet_01v8) 98.8 %, X5 (pfet_01v8_hvt) 1.2 %, X6 (nfet_01v8) 0.0 % | X3 (nfet_01v8) 98.6 %, X5 (pfet_01v8_hvt) 1.3 %, X6 (nfet_01v8) 0.0 % | X3 (nfet_01v8) 78.5 %, X5 (pfet_01v8_hvt) 19.6 %, X6 (nfet_01v8) 1.2 % |
| sky130_fd_sc_hdll__xnor2_1 | tt_100C_1v80 | X3 (nfet_01v8) 98.6 %, X5 (pfet_01v8_hvt) 1.3 %, X6 (nfet_01v8) 0.0 % | X3 (nfet_01v8) 98.6 %, X5 (pfet_01v8_hvt) 1.4 %, X6 (nfet_01v8) 0.0 % | X3 (nfet_01v8) 82.3 %, X5 (pfet_01v8_hvt) 16.6 %, X6 (nfet_01v8) 0.6 % |

## Checks against ngspice

| figure | bound | hd tt_025C_1v80 | hd tt_100C_1v80 | hdll tt_025C_1v80 | hdll tt_100C_1v80 |
|---|---|---|---|---|---|
| output density against ngspice .noise, worst over the grid | 5 % | 3.59e-05 | 3.66e-06 | 6.36e-05 | 1.15e-05 |
| device share against ngspice's per-device contributions, worst | 2 pp | 2.63e-07 | 2.86e-07 | 4.1e-07 | 2.59e-07 |
| gain against ngspice .ac, worst over its sweep | 1 % | 1.75e-05 | 1.67e-06 | 3.11e-05 | 5.58e-06 |
| jitter against ngspice's own noise integral over a direct transient's slope, error over max(5 %, 1 fs) | 1 | 0.0112 | 0.00894 | 0.00978 | 0.00714 |
| input-referred density at the band's centre | 1 % | 3.47e-05 | 3.33e-06 | 6.16e-05 | 1.11e-05 |

The drain-side and body resistors are stamped as 4kT/R. Against the device-level runs, at the top of the grid, they agree within 4.8e-05 % at worst over the four runs.
