# Ring drift with temperature at a fixed band

At a fixed band and control voltage the ring must drift by at most 0.04 %/K, so that the band picked at one end of -40 to 125 C holds every target inside the window at the other end. The drift is the ring's own drift at a fixed leg current plus s times the leg current's coefficient.

## The ring at a fixed leg current

The first ring slowed by 0.065 to 0.15 %/K when hot, which a leg current rising with temperature (rhigh in R_s) could cancel. The minimum-length ring does the opposite. Its starved edges are slow, so each switching device turns on where its input crosses the source node plus a threshold, and the threshold falls by about 1 mV/K. The ring therefore runs faster when hot. With ideal unit currents at tt and 1.2 V (hand runs of the final slice stage, 8u/0.5u and 24u/0.5u legs a unit):

| unit current | band 0 at -40 / 27 / 125 C | band 7 at -40 / 27 / 125 C |
|---|---|---|
| 12 uA | 278 / 304 / 322 MHz | 578 / 673 / 876 MHz |
| 17 uA | 376 / 411 / 446 MHz | 732 / 833 / 1010 MHz |
| 23 uA | 484 / 529 / 581 MHz | 893 / 1000 / 1179 MHz |

That is +0.09 to +0.11 %/K at band 0 and +0.17 to +0.27 %/K at band 7. With s near 0.75 at band 0 and 0.6 at band 7 the leg current would need a coefficient of about -0.14 %/K (band 0) to -0.33 %/K (band 7) to cancel it. An earlier stage with half the switching width and 4u/0.5u legs drifted +0.15 and +0.21 %/K at 6.5 uA a unit.

## What the bias can give

R_s is a series mix of resistors, and the leg current's coefficient follows the mix. rppd alone left the leg current flat (-60 to +50 ppm/K, bias at commit 13611dd). A mix of rsil and rppd with -0.24 %/K (commit 761adda) would have cancelled most of the drift in the middle bands, but it raised the leg current at -40 C so much that band 0 at 0.3·VDD ran 549 MHz at ff_cold and missed the specification's 400 MHz (doc note ring-range-corners). The bias now uses -0.1 %/K (commit 98661b9), the most that the range allows.

## Drift bench

The drift bench sweeps -40 and 125 C at each corner's process and supply, with the bias in place. It prints the drift of every band at VDD/2, and for 400 and 600 MHz the control voltage that holds the target at one end of the range in the band picked at the other. With bias 98661b9:

| corner | drift at VDD/2, band 0 to band 7 | 400 MHz, picked cold / picked hot | 600 MHz, picked cold / picked hot |
|---|---|---|---|
| tt | +0.03 to +0.17 %/K | 0.49 / 0.52 of VDD | 0.16 / 0.66 of VDD |
| ss_hot | +0.07 to +0.14 %/K | 0.36 / 0.64 of VDD | 0.42 / 0.67 of VDD |
| ff_cold | +0.16 to +0.21 %/K (bands 1 to 7) | 0.61 / 0.36 of VDD | search lost the ring / 0.54 of VDD |

At tt the 600 MHz lock picked at -40 C (band 4) needs 0.16·VDD at 125 C, outside the window, so the drift row misses. At ff_cold band 1 stopped oscillating in one step of the search at 125 C. Band 0 also runs faster at 125 C than at -40 C at ff; the run behind this table read it slower, and that figure is not kept.

The drift row stays pending. Closing it needs a leg current that falls by about 0.15 to 0.3 %/K with temperature without widening the corner spread of the range, for example a share referenced to a gate-source voltage in place of part of the rsil, or a ring whose switching threshold matters less (faster edges, at the cost of s).
