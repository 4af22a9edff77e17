# Divider bench: run time

The mmd bench runs the divider schematic with its clock driver and its two flip-flop loads, once for each modulus from 8 to 15 at 1.5 GHz and once at 600 MHz with N = 12 for the power and the fb edges. Every run starts from uic at a maximum step of 1/50 of the input cycle, so its cost follows its length in input cycles. In CI it took 383 to 395 s a corner on a loaded machine, against 150 s.

The runs now end closer to the last edge they measure. Each modulus run measures three fb periods after the first, which the chain needs to leave its arbitrary start state, and it is now 4N + 12 input cycles long instead of 4N + 20, since the fifth fb edge came within 4N + 7.4 cycles at tt, ss_hot and ff_cold. The 600 MHz run is 48 cycles long instead of 80, since its fourth fb edge came within 43 cycles. Together the runs are 512 input cycles long instead of 608.

| figure | before | after |
|---|---|---|
| div8 | 7.99999 | 7.99999 |
| div9 to div15 | 9 to 15 | 9 to 15 |
| mmd_power_mw | 0.0668061 | 0.0668061 |
| fb_rise_ps | 39.93 | 39.93 |
| fb_fall_ps | 36.05 | 36.05 |
| fb_high_ns | 3.36919 | 3.36919 |
| n_errors | 0 | 0 |

Both columns are signoff sim of the mmd bench at tt on the schematic, run side by side with a load average of 7 to 11 on the 8 cores. The run took 347 s (310 s of CPU) before and 286 s (252 s of CPU) after, which is still above 150 s.

At ss_hot the shortened bench still found every edge it measures (signoff sim of the mmd bench, div8 to div15 at 8 to 15, n_errors 0, mmd_power_mw 0.0593, fb_rise_ps 48.7, fb_fall_ps 41.9) in 274 s (270 s of CPU) with a load average of 7 to 10. At ff_cold it did too (n_errors 0, mmd_power_mw 0.0764) in 238 s (237 s of CPU) with a load average of 4 to 7.

The rest of the time is the solver's points. The N = 15 run at 1.5 GHz (72 input cycles) took 4474 points in a hand run at tt, 24 % above the 3600 that the maximum step sets, and the KLU solver took the same points in the same CPU time. A coarser step or fewer measured periods would weaken the check at 1.5 GHz, so neither was taken.
