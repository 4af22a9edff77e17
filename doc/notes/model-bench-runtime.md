# Model: the bench took twice its time a corner

In the last full CI run the model bench took 766 to 821 s a corner, against the 10 minutes of the architecture's bench table, and the planted fault lf_r_tenth runs it again at every corner. A `signoff sim` of the bench at tt on this tree took 721 s of wall time and 1352 s of CPU time with the shared machine at a load of 8 to 14.

The time went as follows. The eight band runs and then the pump run took the first 350 s, with the pump's 33 operating points (each from gmin stepping, 41 s) running alone after the last band. The kick run (24 kicks in 188 ns at a 10 ps maximum step, 350 s) then ran beside the detector runs and was the last to finish. The stage noise, the Verilator build of the logic (about 20 s) and the five lock runs (about 18 s) followed one after the other.

## Changes

Every run of a corner now goes through one pool of four ngspice processes, and each group is submitted longest first.

| part | before | after |
|---|---|---|
| band table | bands 0 to 7, then pump and filter | bands 7 to 0, then filter, pump and the logic build in the last slots |
| pump currents | three operating points at each of 11 points | three dc sweeps over the same 11 points |
| kicks | one run of 24 kicks | two runs of 12 kicks side by side, each with its own 26 ns start-up |
| stage noise | after every other run | right after the first kick run, in the same slot |
| detector runs | 8 cycles, the first 3 left out | 5 cycles, the first left out, gmin stepping skipped |
| lock runs | after every other run | beside the detector runs, once the pump run and the build are done |

The dc sweeps start each point from the solution of the previous one, so they skip the gmin stepping of every point. Their currents agree with the separate operating points within 2e-5 at tt.

Both gmin steppings fail on the detector deck at every corner (tt, ss_hot and ff_cold in the last CI run) before source stepping finds the operating point. They are now skipped, which gives the same waveform file byte for byte at tt and halves the operating point's 14 s.

In the detector run the reset pulses settle within 0.01 ps after the first reference cycle, and the ripple fitted over two cycles changes by 0.1 % between one and three cycles left out. The ripple fitted over three cycles after the first is 0.6 % below the fit over cycles four to seven. With the first cycle left out, fits over two to six cycles give 0.1936 to 0.1961 mV at N = 8, so the ripple depends more on the length of the fit than on the settling.

The second kick run places its kicks from 12/20 of a cycle on, in the same 1/20 steps. The ring at the lock point runs at 1659 ps against the 1667 ps of the target, so in one long run each kick had landed 0.069 of a cycle after the previous one. The second run's kicks therefore land about 0.22 of a cycle earlier than kicks 12 to 23 of the single run did, and the 24 kicks still cover the whole cycle, with a largest gap of 0.071 of a cycle against 0.068 before.

## Figures

At tt the band table, the filter, every lock point, Kvco, the bias poles, the bandwidths, the peaking and the lock times are unchanged. The pump currents move by at most 2e-5 (bw_n8 from 2.3673 to 2.3672 MHz).

| figure | before | after |
|---|---|---|
| ripple, N = 8 to 12 | 0.1946 to 0.1977 mV | 0.1934 to 0.1965 mV |
| spur_dbc, N = 8 to 12 | -62.86 to -60.70 dBc | -62.91 to -60.75 dBc |
| isf_max_rad_per_fc | 0.0408 | 0.0416 |
| ring_free_running_1mhz_dbc | -92.56 | -92.35 |
| rj_ring_ps | 10.18 | 10.43 |
| rj_ps | 31.19 | 31.27 |

## Run time

The same `signoff sim` at tt took 367 s of wall time and 1209 s of CPU time at a load of 8 to 10. Each band run took 67 to 80 s of CPU time, each kick run 135 to 144 s, each detector run 48 to 58 s, the pump run 5 s, the logic build 27 s and the lock runs 18 s.

On four processes the bench cannot take less than a quarter of its CPU time, about 290 s. The band table (about 70 s a band) and the kick runs set that figure, and both depend on their maximum step, so they were left as they are. Three other cuts were tried at tt and not kept:

- A settling time of 18 ns instead of 22 ns in the band runs saved no measurable CPU time (54 to 66 s a band under the same load) and moved the band table by up to 0.76 % (band 0 at 0.7·VDD).
- A 100 ps maximum step in the detector run gave a ripple of 0.014 mV instead of 0.196 mV and reset pulses 16 to 26 ps longer.
- A 15 or 20 ps maximum step in the first kick run moved the ring's period by 0.05 and 0.1 %, the kick phases by up to 0.024 and 0.056 of a cycle, and the sensitivity at the same phase by up to 16 and 27 % of its largest value.

The band runs also show how much the table depends on the step. Band 0 at 0.7·VDD reads 496.3 MHz at the bench's step of 45 ps (50 steps a cycle of the previous point) and 502.9 MHz at 10 ps, measured over the same window from 22 ns on.

## At ss_hot

The same `signoff sim` at ss_hot, on the schematic, took 398 s of wall time and 1212 s of CPU time at a load of 8 to 11. Each band run took 59 to 81 s of CPU time, each kick run 154 and 156 s, each detector run 46 to 53 s, the pump run 5 s, the logic build 32 s and the lock runs 23 s.

| figure | ss_hot |
|---|---|
| bw_n8 to bw_n12 | 2.2249 to 1.7645 MHz |
| peaking_n8 to peaking_n12 | 0.889 to 1.048 dB |
| spur_dbc, N = 8 to 12 | -77.47 to -73.72 dBc |
| lock_time_us, N = 8 to 12 | 12.22 to 12.54 us |
| rj_ps | 40.84 ps |
| rj_ring_ps | 12.68 ps |
| rj_bias_lines_ps | 38.50 ps |
| rj_pump_filter_ps | 4.95 ps |
| rj_divider_detector_ps | 0.054 ps |
| rj_reference_ps | 0.274 ps |
| isf_max_rad_per_fc | 0.0386 |
| ring_free_running_1mhz_dbc | -91.39 |

Before the kick run was split, the jitter row gave 40.1 ps at ss_hot with 10.2 ps from the ring. One run of 24 kicks, repeated at ss_hot with the same stage noise and loop, gives 10.22 ps, so the split alone moved the ring's share to 12.68 ps. That is within the spread of the kick plan itself (model note on the kick phases).

## Planted fault

With lf_r_tenth planted in a copy of this tree, the bench at tt measures R at 2.62 kohm and prints peaking_db of 11.88 to 12.40 dB against the row's 2 dB, so the peaking row still fails. The bandwidth falls to 1.06 to 1.14 MHz and rj_ps rises to 96.0 ps. That run took 635 s of wall time and 1425 s of CPU time at a load of 8 to 12, with the band runs taking 238 to 256 s of wall time for 96 to 102 s of CPU time while other simulations held the cores.

## Kick runs three cycles apart

Kicks three cycles apart instead of four were tried on the kick runs alone at ss_hot and tt. Each trial took the bench's own runs at that corner, the same two runs with every kick 1/40 of a cycle later, and the two runs with kicks three cycles apart, all with the stage noise and loop of the bench's run. A kick run then took 14 to 18 % less CPU time (141 and 148 s against 170 and 173 s at ss_hot, 158 and 163 s against 193 and 197 s at tt, four runs side by side at a load of 8 to 12).

| figure | corner | four cycles apart | four apart, 1/40 later | one run of 24 kicks | three cycles apart |
|---|---|---|---|---|---|
| isf_max_rad_per_fc | ss_hot | 0.0386 | 0.0361 | 0.0362 | 0.0367 |
| isf_max_rad_per_fc | tt | 0.0416 | 0.0414 | 0.0408 | 0.0436 |
| ring_free_running_1mhz_dbc | ss_hot | -91.39 | -93.01 | -93.27 | -91.90 |
| ring_free_running_1mhz_dbc | tt | -92.35 | -92.55 | -92.56 | -92.66 |
| rj_ring_ps | ss_hot | 12.68 | 10.52 | 10.22 | 11.95 |

The tt figures of one run are those of the run before the split (first table). The tt trial took its ring deck from the run with the planted fault, whose ring deck holds no filter, so rj_ring_ps, which goes through the loop, is left out at tt. The cut was not kept, because it moved isf_max_rad_per_fc at tt by 4.9 %, beyond the 2 % spread of the plans with kicks four cycles apart.

## Band runs without gmin stepping

Each point of a band run started from an operating point that plain Newton iteration missed and gmin stepping then found. Source stepping alone finds the same points, at all five window points of bands 0 and 7 at tt, ss_hot and ff_cold (operating points only, with vn within 1.3e-5 V of the gmin result). Run in pairs side by side at ss_hot, band 0 took 67.9 s of CPU time instead of 73.5 s and band 7 took 93.5 s instead of 96.7 s, so gmin stepping is now skipped in the band runs.

A second `signoff sim` at ss_hot with that change took 567 s of wall time and 1366 s of CPU time at a load of 7 to 10. The machine was busier than during the first ss_hot run, and runs that did not change took more CPU time (detector runs 53 to 60 s against 46 to 53 s, kick runs 185 and 186 s against 154 and 156 s), so the saving shows only in the pairs above. Of the 149 printed values, 64 are unchanged and none moved by more than 0.14 %.

| figure | before | after |
|---|---|---|
| band table, largest move | band0_f70 416.49 MHz | 416.51 MHz |
| kvco_n8_mhz_per_v | 415.11 | 415.07 |
| bw_n9_mhz | 2.1370 | 2.1373 |
| bw_n12_mhz | 1.7645 | 1.7647 |
| peaking_n9_db | 0.91356 | 0.91349 |
| isf_max_rad_per_fc | 0.038615 | 0.038596 |
| isf_mean_rad_per_fc | -0.0012322 | -0.0012339 |
| rj_ring_ps | 12.679 | 12.668 |
| rj_ps | 40.835 | 40.833 |

The lock times, the lock points' bands and vctrl, the ring's period and the worst spur (-73.72 dBc) did not move, and no other spur moved by more than 0.001 dB. The band table was not cut further, because its cost is the settling time and the maximum step of each point, and both move the table (cuts tried above).

## Kick runs without the idle pump

A kick run is held by its maximum step (10 ps, about 10700 steps), and nearly all of its time goes into evaluating the devices at about 3.5 Newton iterations a step. The idle pump, whose only part in the run is the gate load of its mirrors on vn and vp, was a quarter of those devices. It is now left out of the kick runs, as it already was in the band runs. The bias noise run keeps it, because that run is short.

Both kick runs at tt without the idle pump, recomputed with the stage noise and loop of the bench's own run, gave isf_max_rad_per_fc of 0.041605 against 0.041634, ring_free_running_1mhz_dbc of -92.341 against -92.339 and rj_ring_ps of 10.432 against 10.434. The ring's period (1659.1 ps) did not move. In 12 ns runs of the kick deck side by side, the deck without the pump took 16.4 s of CPU time against 21.8 s with it.

## Detector runs end after the last pulse

The detector run lasted a whole reference period after its fifth edge, and nothing after that edge's reset pulse is used. It now ends 2 ns after the fifth edge (86 ns instead of 104 ns), and the run fails unless it holds exactly five reference edges. Ripple, reset pulses and slews at N = 10 to 12 are unchanged in every printed digit at tt. N = 8 and 9 moved only with their lock points (model note on the band table's measurement).

## Gmin stepping in the band runs

The duty bench lost its figures without gmin stepping because its band-0 operating point depends on the path taken to it under mismatch. The model runs on the schematic without mismatch, and each band point starts from a transient operating point with node0 held at 0 V. At ff_cold the starting points of all eight bands at all five window points were found with and without gmin stepping (hand runs of the bench's band decks). On vn, vp, the ring nodes and the taps they agree within 4 µV. The largest difference, 0.1 mV, is on the source nodes of band legs that are switched off. The plain operating points of all eight bands at ss_hot agree within 2.4 µV on the bias and within 0.33 mV on the same disabled legs. With bands 0 and 7 already checked at tt and ss_hot, the band runs keep skipping gmin stepping at every corner. The detector runs skip it too, because it fails there at every corner before source stepping takes over.

## Run time after these cuts

| run, tt (model bench, schematic) | before, CPU s | after, CPU s |
|---|---|---|
| each band run | 54 to 71 | 63 to 86 |
| each kick run | 155 | 115 and 117 |
| each detector run | 52 to 58 | 42 to 49 |
| whole bench | 1188 | 1167 |
| wall time | 345 s | 630 s |

The run before was made at a load average of 3 to 8, and the run after at 9 to 15, with other simulations holding the cores. The band runs did not change and took 20 % more CPU time in the second run, so the load alone adds about a fifth. Scaled by that factor, a kick run takes about 97 s (38 % less) and the five detector runs about 194 s (30 % less), which puts the bench at about 990 s of CPU time a corner. A schedule of the pool with each run's CPU time at the lower load gives about 250 s of wall time on a quiet machine, against 298 s before.

At ff_cold the same `signoff sim` took 594 s of wall time and 1220 s of CPU time at a load of 7 to 14. Against the last CI run at ff_cold, 145 of the 149 printed values moved by less than 0.01 %. The band table's measurement moved band3_f60_mhz from 830.81 to 830.51 MHz and band7_f50_mhz from 1121.1 to 1121.3 MHz, and the kick runs without the pump moved isf_max_rad_per_fc from 0.071519 to 0.071502 and isf_mean_rad_per_fc from -0.0052966 to -0.0052937. The band runs took 26 % more CPU time than in that CI run, and the kick runs 25 % less (103 and 108 s against 141 and 145 s).

With lf_r_tenth planted in a copy of this tree, the bench at tt measured R at 2.62 kohm and printed peaking_db of 11.90 to 12.40 dB, so the peaking row still fails. That run took 387 s of wall time and 1041 s of CPU time at a load of 6 to 10.

The band table is now about half of the bench. Its cost is the 22 ns each point waits for the bias lines, at a fiftieth of a period a step. A single run for each band that steps vctl between points was tried on bands 0 and 7 at tt and not kept. After each step the ring's frequency rose and then swung back over about 20 ns (band 7 from 0.3 to 0.4·VDD, 676 to 766 and back to 758 MHz, against 746.6 MHz in the table), so each point would still need about as long as it takes from the operating point. KLU instead of the default solver gave the same detector figures to six digits for 10 % less CPU time in a detector run and 5 % less in a band run. It was not taken up, because the kit's own ngspice setup warns that KLU is not right for every simulation and the gain does not justify checking it at every corner.
