# Model: where the bench's CPU time goes

A `signoff sim` of the model bench at tt (schematic) took 1171 s of CPU time and 437 s of wall time at a load of 4 to 15, with every printed figure equal to the last CI run at tt. The ngspice runs took 1102 s of it.

| runs | CPU time | share |
|---|---|---|
| band table, eight runs | 611 s | 55 % |
| detector and pump in lock, five runs | 233 s | 21 % |
| kick runs, two | 225 s | 20 % |
| bias poles, bias, pump and stage noise, pump currents | 33 s | 3 % |

The logic build and the lock runs take most of the remaining 70 s. Every transient run spends about 90 % of its time evaluating the PSP transistors (loop bench note on its CPU time), so its cost is the number of transistors times the Newton iterations. The ring runs take about 5 iterations a time point at 50 steps a cycle. With reltol at 1e-2 instead of 1e-3 a band point still took 4.7, so the iterations are not set by the tolerance, and the cost of a ring run follows its time points.

## Band table

Every band point is used beyond its own printed line.

| figure | points it reads |
|---|---|
| band<b>_f<x>_mhz | its own point |
| band_n<N> | every band's point at VDD/2, and the 0.3 and 0.7·VDD points of the band picked |
| vctrl_n<N>, kvco_n<N> and the loop figures from them | the five points of that band, through the cubic fit |
| lock_n<N>_us | all 40 points, which form the plant that the logic searches |

No point can be left out, so the cuts below shorten the runs.

Each point waits 22 ns from an operating point with the ring stopped. That wait is not spent reaching a new operating point. At band 0 and 0.5·VDD (hand run, 50 ps step) vn and vp from 30 to 55 ns equal their operating point within 10 µV. The ring's start pushes them by 6 mV, and the bias's cascode loops (cn, cp) swing for 15 to 20 ns before they recover. In that run the frequency read from 30 ns on is 0.14 % above the reading from 22 ns, so the ring is still settling slowly at 22 ns. Measured from an earlier time, the table moves further than its own scatter. The same records of the bench's tt run, read one period later than the bench reads them, move by at most 0.095 %.

| first rise taken after | largest move of the 40 points |
|---|---|
| 18 ns | 0.32 % |
| 20 ns | 0.14 % |
| 22 ns (bench) | |

The first point runs at 25 ps, 135 steps a cycle at band 0. At a fiftieth of its own period (68 ps) band0_f30_mhz reads 294.50 instead of 295.53 MHz, so that step was kept too.

### End of each point

In the tt run 14 % of the band runs' time points came after the fourth rise past the settling time, which is the last sample the table needs. The points at 0.4 to 0.7·VDD ran 4.5 of the previous point's periods plus 0.5 ns, and the first point a fixed 18 ns.

The later points now end four of the previous point's periods and three steps after the settling time. They are faster than the point before, so that span holds the first rise and three periods. Up to the new end they take the same steps as before. The first point has no earlier period, so it pauses 1 ns before the settling time (`stop when time > 21n`), takes the period of its last two rises, and resumes to 4.4 of those periods past the settling time. The pause puts one breakpoint at 21 ns. Up to the second pause, the record of the paused run equals to the last digit that of a run without the pause but with a source corner at 21 ns (hand run of band 0 at 0.3·VDD). ngspice reports the first pause as "Too many iterations without convergence" followed by "tran simulation interrupted". No iteration failed there.

The margins were checked on the band records of the last CI run. At tt, ss_hot and ff_cold the fourth rise comes at least 20 steps before the new end in the later points and 23 steps before it in the first point. The later points are at least 3 % faster than the point before (ff_cold). A band whose frequency fell with vctrl would run out of record and fail the bench.

The band runs hold 9.3 % fewer time points at tt, 8.2 % at ss_hot and 10.0 % at ff_cold (counted on those records). By hand at tt, band 0 took 3981 instead of 4226 points and 18297 instead of 19410 transient iterations, and band 7 5459 instead of 6080 points.

### Gmin stepping

The band runs skip gmin stepping at every corner. At tt the starting point of all eight bands at all five points was found with and without it (hand runs, the transient's operating point with node0 held). They agree within 9 µV on vn and vp and within 0.1 mV on the bias's cascode and amplifier nodes, which is inside Newton's tolerance of 0.5 mV at 0.5 V. The ring nodes and taps agree within 0.02 µV. With the checks at ss_hot and ff_cold (model note on the bench's run time), gmin stepping is safe to skip at every corner.

## Detector runs

The ring's gate load was five ring_stage instances held still. It is now one instance with m=3 (input low) and one with m=2 (input high), as in the loop bench, which is 44 transistors instead of 110 of the run's 567. At N = 12 (tt, hand run) the reset pulses, ripple and slews agree to six digits, with the same 5946 iterations. Side by side the two decks took 46.0 and 40.2 s of CPU time.

Two shorter runs were read from the records of the tt run and not kept. A record cut after the fourth edge (ripple fitted over two cycles) gives a ripple 0.86 % lower at N = 8, 10 and 12. Keeping the first cycle, so that four edges would give three cycles, gives a ripple 1.27 % lower and a first reset pulse 1 ps longer. The ripple's spread over fit lengths is ±0.65 % (model note on the bench's run time). A shared operating point was not possible either. Each N holds its own vctrl through .ic, which ngspice cannot change between the analyses of one deck. The operating point is 887 of the run's 5946 iterations. `option noopiter` saved 101 of them.

KLU was tried again on the current decks. A band run took the same CPU time as with the default solver (54.9 against 55.0 s side by side). The detector run with m=3 and m=2 failed its operating point with KLU (every node NaN), so KLU stays out.

## Kick runs

Each kick run holds 26 ns of start-up at a 10 ps step, a quarter of its points. The two runs are identical up to their first kick, so one start-up could serve both if the state were handed from one process to the other (ngspice's `wrnodev` writes every node as a .ic line, and a run with uic starts from them). That was not tried. It would save about 8 % of the kick runs, because the first kick needs four clean cycles before it. The step, the spacing and the split of the kicks were tried earlier (model note on the bench's run time).

## The bench at tt

The same `signoff sim` with both cuts took 1126 s of CPU time and 398 s of wall time at a load of 6 to 11 (1171 s and 437 s before, at 4 to 15). The band runs took 571 s (611 s), the detector runs 218 s (233 s) and the kick runs, which did not change, 237 s (225 s). A single run's CPU time moves by about 10 % with the load, so the time points and iterations above are the firmer measure.

Of the 149 printed values, 103 are unchanged and none moved by more than 0.19 %.

| figure | before | after |
|---|---|---|
| band table, largest move | band1_f60_mhz 517.52 | 517.40 MHz |
| kvco_n9_mhz_per_v | 482.96 | 482.21 |
| bw_n9_mhz | 2.2494 | 2.2461 |
| peaking_n9_db | 1.1043 | 1.1054 |
| spur_n9_dbc | -62.128 | -62.141 |
| vctrl_n9_v | 0.58106 | 0.58115 |
| isf_max_rad_per_fc | 0.041608 | 0.041605 |
| isf_mean_rad_per_fc | -0.0034915 | -0.0034850 |
| ring_free_running_1mhz_dbc | -92.340 | -92.341 |

bw_min_mhz (2.0727), bw_max_mhz (2.3583 against 2.3584), peaking_db (1.1709 against 1.1708), spur_dbc (-60.752), lock_time_us (11.64 to 11.84), rj_ps (31.277) with each source's share, R, C1, C2 and every reset pulse are unchanged. The cubic fit carries the table's small moves into Kvco. Read one period later, the same tt records move kvco_n8 by 0.53 %, bw_n8 by 0.54 % and peaking_n8 by 0.38 %, so the moves above lie within the fitted values' own scatter.

## At ff_cold

The same `signoff sim` at ff_cold took 1129 s of CPU time and 374 s of wall time at a load of 10 to 13. Against the last CI run at ff_cold, which ran the decks from before these cuts, 90 of the 149 printed values are unchanged, and the band table moved by at most 0.008 % (band3_f30_mhz from 632.76 to 632.71 MHz).

| figure | before | after |
|---|---|---|
| kvco_n11_mhz_per_v | 507.35 | 507.13 |
| bw_n11_mhz | 2.2152 | 2.2142 |
| peaking_n11_db | 1.4130 | 1.4135 |
| isf_max_rad_per_fc | 0.071502 | 0.071280 |
| isf_mean_rad_per_fc | -0.0052937 | -0.0052842 |
| rj_ring_ps | 16.477 | 16.460 |
| rj_ps | 27.723 | 27.711 |
| lock_n9_us | 10.40 | 10.38 |

The kick runs did not change, but they run at the N = 12 lock point, whose vctrl moved by 20 µV. The kicks then fall at slightly different phases, and 0.31 % lies well inside the 2 % spread of the kick plans (model note on the bench's run time). lock_n9_us moved by one reference cycle. In the CI run the band runs took 744 s and the detector runs 272 s of CPU time at a load near 15, against 591 s and 214 s here, so most of that difference is the load.

## Planted fault

With lf_r_tenth planted in a copy of this tree, the bench at tt measured R at 2.62 kohm and printed peaking_db of 11.90 to 12.40 dB, so the peaking row still fails. The bandwidth fell to 1.06 to 1.14 MHz and rj_ps rose to 96.0 ps. The run took 1111 s of CPU time and 475 s of wall time at a load of 6 to 16.
