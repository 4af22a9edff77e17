# Ring points: a quarter of each run went into its operating point

Each ring point of the loop bench starts the transistor ring from an operating point with the ring's node0 held at 0 V. At most points ngspice's direct Newton iteration, dynamic gmin stepping and true gmin stepping all fail before source stepping converges. In the ring point at band 3 and VDD/2 (the last CI run's deck at tt, run by hand) the operating point took 3388 of the run's 12408 Newton iterations, about 13 of its 52 s of CPU time. In that CI run, 8 of the 10 ring points at tt, 9 of 12 at ss_hot and 10 of 12 at ff_cold reached their operating point by source stepping.

The ring points now set `.option gminsteps=0`, so that ngspice goes from the direct iteration straight to source stepping. The point at band 3 and VDD/2 then took 437 iterations for its operating point, reached the same solution and gave the same transient (1700 accepted points) and the same figures to the last digit. Two more points of the same CI run were run by hand side by side, each with and without the option, on the same load.

| point at tt | CPU time before | after | Newton iterations before | after | figures |
|---|---|---|---|---|---|
| band 3, 0.4 of VDD | 58.9 s | 46.4 s | 12824 | 9879 | identical |
| band 3, 0.6 of VDD | 55.0 s | 42.4 s | 12244 | 9151 | identical |

Where gmin stepping had converged, source stepping lands on the same operating point within the solver's tolerance (no node differs by more than 0.4 mV, in the divider), and the ring's frequency moves by the ring point's own numerical scatter. The ring is still settling over the counted rises, so a start that differs by a fraction of a millivolt shows in the fifth digit.

| point (CI deck, by hand) | frequency before | after |
|---|---|---|
| tt, band 2, VDD/2 (search trial) | 524.3074 MHz | 524.3077 MHz |
| tt, band 4, VDD/2 (search trial) | 647.7607 MHz | 647.7839 MHz |
| ss_hot, band 6, VDD/2 | 612.4691 MHz | 612.4845 MHz |
| ss_hot, band 6, 0.75 of VDD | 764.2830 MHz | 764.2198 MHz |
| ff_cold, band 6, VDD/2 (search trial) | 1033.9998 MHz | 1033.9611 MHz |
| ff_cold, band 1, 0.7 of VDD | 711.0766 MHz | 711.0698 MHz |

The largest move is 0.008 % (0.063 MHz at 764 MHz), which is the size of the moves of the table between earlier runs of the bench (doc note loop-bench-cpu-time). vn, the divider's delay and the fb buffer's delay moved by at most 4 uV, 0.3 ps and 0.15 ps, and the divider's edge times by at most 0.9 ps.

Source stepping alone could fail at a point where gmin stepping would have succeeded. A ring point whose log reports that source stepping failed is therefore run again with ngspice's default order, so the option can cost time but never a point.

## The bench at tt

The loop bench was run at tt with the option (signoff sim of the loop bench, schematic, load average 4 to 15.5 on the 8 cores), in a version whose step run also took a 0.5 ns maximum step, which was later dropped (doc note loop-bench-cpu-time). Every ring point at tt reached its operating point by source stepping, and every table figure, the lock point, Kvco, the delays, the block figures and the transistor run's figures printed the same as in the last CI run. The ring points' waveforms differ only in their last digits (times by up to 2e-15 s), which moved the edges of the settling runs' reference sources by about 2e-19 s. That alone moved the settling runs' figures as follows, which is their own numerical scatter.

| figure | last CI run | with the option |
|---|---|---|
| settle_phase_error_ps | 9.08 | 9.06 |
| settle_scatter_ps | 1.97 | 1.73 |
| settle_max_error_ps | 28.49 | 29.68 |
| phase_step_error_pct | 4.64 | 4.57 |
| lock_static_error_ps | -32.78 | -32.98 |
| lock_scatter_ps | 2.98 | 2.66 |
| settled_first_error_ps | 167.81 | 167.83 |
| settled_mean_error_ps | 71.72 | 71.75 |
| settled_pump_gain_ua | 9.557 | 9.556 |
| phase_error_ps | 2.80 | 2.79 |

The release stopped at the same check (3.248 us), and settle_us, settle_vctrl_v, locked and power_mw are unchanged. The step run's figures (-51.86 ps and 12.50 % at 0.5 ns, against -51.81 ps and 12.49 %) are not those of the committed bench, whose step deck at tt is the CI run's. The bench took 34.3 minutes and 4191 s of CPU time, against 43.8 minutes in the CI run (load near 15) and 29.6 minutes and 4291 s in the last run of the bench alone (load 3.4 to 7.6).

A `set xtrtol=7` in the ring points, which restores ngspice's usual trtol in spite of the rise counter's XSPICE devices, cut the point at band 3 and VDD/2 from 1700 to 1118 points, but moved its frequency from 586.770 to 586.136 MHz (0.11 %), so it was not kept.
