# Bias bench: run time

The bias bench runs one transient, the start-up of the bias with the whole ring, its tap loads and the pump's gate load, then an AC run and two noise runs at the operating point. The transient takes nearly all of the time. The ring runs at about 820 MHz at tt with every band on, and the 50 ps maximum step sets every solver point (8048 points for 0.4 µs in a hand run at tt), so the cost follows the simulated time at about 17 ms a point. In CI the bench took 1042 to 1131 s a corner on a loaded machine, against 200 s.

The transient used to run 1.5 µs at every corner, although the legs settle about 340 ns after the start at tt and 390 ns at ss_hot. It now pauses every 50 ns from 0.6 µs (ngspice stop and resume) and ends at the first pause where both legs crossed into their 1 % band before the last 200 ns and moved less than 0.01 % between the last two 100 ns means. A start-up near the 1 µs limit still gets the whole 1.5 µs, and the length of the run is printed as start_run_ns. A run that ends short of its pause counts as a failure. In a hand run at tt, a 0.4 µs transient paused at 200 ns and resumed gave leg means over its last 100 ns within 4 ppm of the same run without the pause.

| figure | 1.5 µs run | pause and resume |
|---|---|---|
| start_run_ns | 1500 | 650 |
| start_ns (n, p) | 241.32, 238.56 | 241.33, 238.58 |
| start_drift_pct (n, p) | 0.00035, 0.00026 | 0.0018, 0.0026 |
| ileg_n_ua, ileg_p_ua | 11.41, 11.427 | 11.41, 11.427 |
| vctrl_bw_mhz | 68.199, 72.853 | 68.199, 72.853 |
| vn noise at 10 kHz, 100 kHz, 1 MHz (nV/√Hz) | 74.272, 25.632, 13.036 | 74.272, 25.632, 13.036 |
| vp noise at 10 kHz, 100 kHz, 1 MHz (nV/√Hz) | 66.282, 23.382, 12.68 | 66.282, 23.382, 12.68 |

Both columns are signoff sim of the bias bench at tt on the schematic. The 1.5 µs run took 710 s (694 s of CPU) with a load average of 7 to 11 on the 8 cores. The paused run took 352 s (342 s of CPU) with a load average of 4 to 9. At 0.6 µs the n leg still moved 0.03 % between its last two means, so the run went on to 0.65 µs. With pauses every 100 ns the same run ended at 0.7 µs with the same start_ns and took 368 s (341 s of CPU), so under this load the CPU time scatters by about as much as the 50 ns saves.

At ss_hot the run ended at 0.75 µs with start_ns of 292.05 and 284.25 ns, drift of 0.0020 and 0.0025 % and vctrl_bw_mhz of 42.2 and 46.3, in 317 s (316 s of CPU) with a load average of 2 to 5 (signoff sim of the bias bench at ss_hot). Pauses every 100 ns gave 0.8 µs and 292.04 and 284.24 ns there.

At ff_cold the run ended at the first pause, 0.6 µs, with start_ns of 191.82 and 190.36 ns and vctrl_bw_mhz of 101.3 and 107.3, as in the README, in 314 s (314 s of CPU) with a load average of 1 to 5 (signoff sim of the bias bench at ff_cold).

What is left is 13000 to 15000 points of the whole ring at 50 ps, so the bench stays above its 200 s at every corner.

A fixed 0.8 µs run that fell back to a separate 1.5 µs run gave the same figures (241.33 and 238.57 ns) in 381 s (367 s of CPU), but it costs 2.3 µs of simulated time wherever the short run is not enough.

A 100 ps maximum step was tried and rejected. In a hand run of the bench at tt, the transient then took 9833 points to the first pause at 0.6 µs against about 12000, but 5.5 Newton iterations a point, so the bench used 232 s of CPU as before. It ended at 650 ns as before, with start_ns of 241.48 and 238.70 ns against 241.33 and 238.58 ns. With the larger step the truncation error sets the step instead, at 61 ps on average. The operating point, the AC run and the two noise runs took under 2 s of CPU each, so the transient is the whole cost. The KLU solver made no difference to the divider bench's time for the same points, and it breaks the noise runs here, so it was not tried on this bench.
