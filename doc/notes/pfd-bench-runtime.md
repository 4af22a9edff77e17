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

## Shorter runs

A hand run of the bench at tt with every transient instrumented gave 18.5 s of CPU for the alignment run, 56 s for the run at zero error and about 25 s for each window case, of which 3.3 to 4 s is the operating point's source stepping. The same run read every figure a second time one cycle earlier, and these now end there.

The alignment run reads the skew at the first edges of ref and fb, which give -15.351 ps against -15.35 ps at the second, so it ends at 8 ns instead of 27 ns. The run at zero error measures the third cycle instead of the fourth and ends at 65 ns instead of 85 ns. Each window case reads lockwin 6 ns after the third ref edge instead of 1 ns before the fourth, and ends at 53 ns instead of 67 ns. The window flops are clocked 1.23 ns after the ref edge and 1.25 ns after the fb edge at tt (1.75 and 1.78 ns at ss_hot), and fb comes at most 2 ns after ref, so both flops of the third cycle have been clocked about 4 ns after its ref edge at the slowest corner. lockwin then holds until the fourth edges clock them again. Together the runs take 9395 points instead of 12966.

| figure | before | after |
|---|---|---|
| align_skew_ps | -15.35 | -15.351 |
| reset_ps, reset_up_ps, reset_dn_ps | 241.14, 273.55, 241.14 | 241.14, 273.55, 241.14 |
| rst_low_ps | 468.34 | 468.34 |
| residual_ps | 0.19 | 0.19 |
| qnet_fc | 0.240103 | 0.240053 |
| vctrl_ripple_mv | 1.27158 | 1.27167 |
| window_ps, window_fb_ps | 1225.4, 1254.17 | 1225.4, 1254.17 |
| lockwin_zero, lockwin_small, lockwin_lead02, lockwin_lag02 | 0, 0, 0, 0 | 0, 0, 0, 0 |
| lockwin_lead2, lockwin_lead10, lockwin_lag2 | 1, 1, 1 | 1, 1, 1 |

Both columns are signoff sim of the pfd bench at tt on the schematic. The run took 202 s (200 s of CPU) before with a load average of 2 to 8 on the 8 cores, and 171 s (157 s of CPU) after with a load average of 8 to 13. The net charge moved by 5e-5 fC, as much as the earlier cut of the window step moved it.

At ss_hot the shortened bench gave align_skew_ps of -19.363 against -19.37, residual_ps of -0.04 against -0.03, reset_ps of 369.31 against 369.32, qnet_fc of 0.160132 against 0.160269 and vctrl_ripple_mv of 0.953081 against 0.953341, with every other figure the same as in the last CI run (window_ps 1748.91 against 1748.9), in 152 s (147 s of CPU). At ff_cold it gave -18.441 against -18.45, -0.58 against -0.57, reset_ps of 174.16 as before and the other pulse and window figures within 0.01 ps, qnet_fc of 0.163156 against 0.163434 and vctrl_ripple_mv of 1.3143 against 1.31412, in 171 s (167 s of CPU). The load average was 12 to 15 during both (signoff sim of the pfd bench, schematic). The net charge follows the residual error at the pump's current, about 1e-4 fC for each 0.01 ps, and it moved by 5e-5 fC between the third and fourth cycles of the same run at tt, so these shifts are of the size of its own scatter.
