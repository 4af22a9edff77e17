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

## Clock without breakpoints

The pulse source of the clock sets a breakpoint at each of its four corners in every input cycle, and ngspice restarts with a short step after each one. That gave about 62 points a cycle at 1.5 GHz against the 50 that the maximum step sets. The modulus runs now take the clock from a behavioural source that computes the same trapezoid from the time (50 ps edges, crossings within 0.1 ps of the pulse in tests/test_mmd_deck.py), and which sets no breakpoints. The modulus runs then take 23304 points instead of 28856.

The 600 MHz run keeps the pulse source. Its power and fb edges are resolved by the few points on each edge, and they move with any change of those points. With the pulse source and a maximum step of 1/49 and 1/51 of the input cycle instead of 1/50, mmd_power_mw read 0.066491 and 0.0670968, fb_rise_ps 42.38 and 39.07 and fb_fall_ps 40.06 and 34.74 (hand runs at tt). The behavioural clock gave 0.0662592, 41.08 and 35.06 there, so the 600 MHz run was left as it was.

| figure | before | after |
|---|---|---|
| div8 | 7.99999 | 7.99999 |
| div9 | 9 | 8.99999 |
| div10 to div15 | 10 to 15 | 10 to 15 |
| mmd_power_mw | 0.0668061 | 0.0668061 |
| fb_rise_ps, fb_fall_ps | 39.93, 36.05 | 39.93, 36.05 |
| fb_high_ns | 3.36919 | 3.36919 |
| n_errors | 0 | 0 |

Both columns are signoff sim of the mmd bench at tt on the schematic. Every fb edge of the modulus runs came 0.80 to 0.83 ps later than before. The run took 206 s (205 s of CPU) before with a load average of 2 to 8 on the 8 cores, and 177 s (176 s of CPU) after with a load average of 12 to 13.

At ss_hot every figure was the same as in the last CI run apart from div9, which read 8.99999 against 9, in 188 s (184 s of CPU). At ff_cold div8 and div9 read 7.99999 and 8.99999 against 8 and 9, and every other figure was the same, in 173 s (171 s of CPU). The load average was 6 to 13 during both (signoff sim of the mmd bench, schematic).

A coarser maximum step was tried first. With 1/25 of the input cycle at 1.5 GHz, the modulus runs took 39 % fewer points, but the odd moduli started with an extra early fb edge and read 7.57 for 9, 8.93 for 11, 10.28 for 13 and 11.57 for 15 (n_errors 4), so the step stays at 1/50.
