# Settled transistor run: the mean of its last cycles was not the static error

The static phase error was taken as the mean error of the last 4 of the 12 cycles of the settled run, the whole transistor loop started at the vctrl, vc1 and phase that the lock run settles to. At ff_cold (signoff sim of the loop bench) this gave 306.25 ps against the limit of 100 ps, while the settling runs themselves held -3 to +11 ps.

The settled run does not start in lock. Its start comes from the settling run, whose event-driven oscillator follows the ring's tuning table, and the table is linear between points 0.1 of vdd apart in vctrl. At ff_cold the probe run (whole loop, loop open) measured an fb period of 20.097 ns at the table's lock point (vctrl 0.6800 V), so the transistor ring runs at 597.1 MHz there, 0.48 % slow. fb then falls about 97 ps further behind in every cycle, and the loop answers as it does to a frequency step. The settled run's errors rose from -29 ps to 311 ps and were still near their peak in the last 4 cycles, while vctrl climbed from 0.6803 to 0.6835 V towards the 0.6854 V that the ring needs. A ring point rerun by hand with trtol at 7 instead of the 1 that the XSPICE counter forces ran 0.26 % slower (637.6 against 639.3 MHz at band 1, 0.6 of vdd), so about half of the difference comes from the coarser time steps of the transistor runs, which hold no XSPICE device.

The figure is now the phase error at which the pump puts no net charge on the filter. The bench fits a straight line to each cycle's filter charge (C1 and C2 voltages 5 ns before successive reference edges) against its phase error and takes its zero. In lock the filter charge stops moving, so this zero is the error that the transistor loop holds, whatever frequency offset the run starts from. The fit needs at least 6 cycles whose errors span at least 10 ps, a charge that rises as fb lags, and every cycle within 20 ps of the line (its distance in charge divided by the fitted gain). The bench prints that distance (settled_fit_residual_ps), the mean of the last 4 cycles (settled_mean_error_ps) and the fitted charge per second of error (settled_pump_gain_ua), which should match the pump current.

| run at ff_cold | last 4 cycles (ps) | zero of the charge line (ps) | largest residual (ps) | span (ps) | fitted gain (uA) |
|---|---|---|---|---|---|
| signoff sim before the change, fitted by hand | 306.25 | 1.2 | about 6 (0.08 fC) | 340 | |
| signoff sim with the fit in the bench | 306.68 | 10.08 | 6.09 | 339 | 12.998 |

Both runs are on the schematic. In the second run the pump measured 12.957 uA up and 13.004 uA down at the lock point, so the fitted gain matches the pump within 0.3 %. The errors of that run went from -27.9 ps in its first cycle through 36, 111, 172, 218, 256, 282, 296, 308 and 311 ps to 311 ps in its last, so the zero lies inside the span, between its first two cycles, and is not an extrapolation. The settling runs of the same bench held 5.87 ps (release run, mean of its last 32 cycles) and -24.51 ps (lock run).

## The first two cycles

At tt and ss_hot (signoff sim of the loop bench on this fit) the fit failed its 20 ps test, with a cycle 22.1 and 54.8 ps off the line, so phase_error was not printed there. The settled runs at those corners start about 0.2 % off frequency, their errors climb from about 20 to 70 ps and flatten, and the first two cycles lie off the line of the rest. The first holds the pump's enable transient (doc note loop-pump-enable), with 7.0 fC at tt against 0.6 fC in the later cycles. The second still carries the charge of that pulse spreading from C2 through R into C1 and the other capacitance on vctrl, which the charge read from C1 and C2 counts only in part. The fit now leaves out the first two cycles. The same saved runs, fitted again by hand with the bench's own function:

| corner | cycles left out | zero (ps) | largest residual (ps) | fitted gain (uA) | last 4 cycles (ps) |
|---|---|---|---|---|---|
| tt | 0 | fails | 22.1 | | 67.87 |
| tt | 2 | 2.73 | 1.67 | 9.657 | 67.87 |
| ss_hot | 0 | fails | 54.8 | | 57.87 |
| ss_hot | 2 | 8.53 | 10.48 | 7.078 | 57.87 |
| ff_cold | 0 | 10.08 | 6.09 | 12.998 | 306.68 |
| ff_cold | 2 | 3.41 | 3.93 | 12.668 | 306.68 |

At tt and ss_hot the fitted gain is well below the pump current, because the charge that sits on vctrl's own capacitance is not counted while vctrl moves. The zero still stands, because at the static error the filter stops moving and that charge is zero too, but the figure there is an extrapolation of 40 to 50 ps along the line, not a settled error. A settled run started at the vctrl that the probe run's fb period calls for would start in lock and give the static error as the mean of its last cycles; it is not built yet.
