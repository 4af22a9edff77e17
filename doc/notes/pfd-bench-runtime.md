# Detector bench: run time

The pfd bench runs seven transients on the refbuf, pfd, cp, lf and bias schematics: one to align fb with ref, one at zero phase error and five phase-window cases. In CI it took 629 to 703 s a corner on a loaded machine, against 150 s.

Three things were cut. The operating point that used to come first is gone, and the supply and mid level are read from the first point of the alignment run. Every transient now skips gmin stepping (option gminsteps=0), because with vctrl and vc1 held by .ic gmin stepping failed each time before source stepping found the point. The runs end shortly after the last edge they measure (27 ns to align, 85 ns at zero error, 67 ns for each window case), and the window cases take a 50 ps maximum step instead of 20 ps. The step moves the detector's edges by tens of ps, while every window case clears the 1.2 ns window by more than 0.5 ns.

| figure | before | after |
|---|---|---|
| align_skew_ps | -15.35 | -15.35 |
| reset_ps (dn) | 241.14 | 241.14 |
| reset_up_ps | 273.55 | 273.55 |
| rst_low_ps | 468.34 | 468.34 |
| residual_ps | 0.19 | 0.19 |
| qnet_fc | 0.24016 | 0.24010 |
| vctrl_ripple_mv | 1.2716 | 1.2716 |
| window_ps | 1225.4 | 1225.4 |
| window_fb_ps | 1254.2 | 1254.2 |
| lockwin_zero, lockwin_small | 0, 0 | 0, 0 |
| lockwin_lead2, lead10, lag2 | 1, 1, 1 | 1, 1, 1 |

Both columns are signoff sim of the pfd bench at tt on the schematic, run side by side with a load average of 9 to 11 on the 8 cores. The run took 437 s (432 s of CPU) before and 199 s (196 s of CPU) after.

At ss_hot every figure is the same before and after as well, apart from qnet_fc (0.160268 and 0.160269) and vctrl_ripple_mv (0.953344 and 0.953341), with a reset pulse of 369.32 ps and a window of 1748.9 ps (signoff sim of the pfd bench at ss_hot). The run took 557 s (542 s of CPU) before and 259 s (224 s of CPU) after, with a load average of 4 to 10.
