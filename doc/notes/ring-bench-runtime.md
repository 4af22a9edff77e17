# Ring benches: run time

The vco, duty and drift benches each time the ring over a count of edges in a transient that starts from a held node and the bias at its operating point. Their cost is set by the number of time points, which is the run length over the maximum step, and in the duty bench also by its operating points. The runs now end shortly after the last edge that is measured, and the maximum step of every figure that is already settled is kept.

## Run lengths

In the vco bench every run keeps its step (a fiftieth of the period of the band below at the bottom of the window, 5 ns for band 0) and its window (rises 5 to 13 of tap0). The 13th rise comes at about 12.2 to 12.5 periods, so a run now ends 13.5 periods of the nearest point that is slower: the band below for the bottom of the window, and the point just measured for the middle and the top. A run too short for its 13th rise is repeated at 42 periods of the step's period, as before. The drift bench ends its band-table runs at 13.5 periods of the band below, and a run that misses its 13th rise (band 0 at the 2 ns start value) is repeated at 14 periods measured over its own rises 3 to 5 before falling back to 42 periods.

The trajectory does not depend on the end time while the step is kept, so every figure of both benches is unchanged to the printed digits at tt (100 vco figures, and the 33 drift figures before the search change below).

## Drift search

The search for the control voltage that holds 400 or 600 MHz used to make four secant steps from VDD/2, the first one taking the frequency to move by five times itself over the supply. The bands move by about 1.1 times their frequency over the supply (vco bench), so that step went about a fifth of the way, and after four steps the frequency still missed the target by up to 0.18 % at tt. The first step now takes 1.1 times the frequency, and the search stops once a step lands within 0.1 % of the target, which is about the scatter of the measurement itself from one step to the next. At tt the four searches took 2, 4, 2 and 2 runs in place of 16, and every end frequency lies within 0.1 % of its target (399.78, 599.99, 400.38 and 599.98 MHz). The control voltages moved by -0.00045, -0.0019, +0.0005 and -0.00014 of VDD. The largest of them (0.657 of VDD, 600 MHz picked at 125 °C and held at -40 °C) moved away from its 0.7 limit, and the one that moved most (0.163 to 0.161, 600 MHz picked at -40 °C) was already below its 0.3 limit and now ends at 599.99 MHz in place of 601.10 MHz.

## Duty

Band 7 at 0.7·VDD settles quickly. In a 45-cycle run of sample 1 at ss_hot the mean duty of any ten cycles from cycle 4 on lies within 0.01 point of the mean of cycles 14 to 23 (51.898 %). Its period is therefore found over rises 3 to 5 of a 9 ns run at a 30 ps step (24 ns if that run is too short), and the main run at 40 steps a cycle is averaged over cycles 10 to 19.

Band 0 at 0.3·VDD keeps its coarse run (80 ps step, rises 8 to 12) and its main run (40 steps a cycle, cycles 14 to 23). Its coarse run now ends at 48 band-7 periods when that is shorter than 60 ns, and is repeated at 60 ns when the 12th rise is missing, so the band-0 figures are unchanged. Band 0 could not be shortened further, because its figure scatters with the numerical step. At 40 steps a cycle the step is about 100 ps on a 4 ns period, the duty of single cycles scatters by ±0.5 point, and in the same 45-cycle run the windows of cycles 14 to 23, 20 to 29 and 30 to 39 gave 51.05, 50.84 and 51.00 %. A change of step or window moves the band-0 figure by up to 0.2 point, which is more than the figure's own agreement with its previous value should be.

## Duty check at ss_hot

The shortened duty deck and the previous one were run side by side with signoff sim at ss_hot on mismatch samples 1 to 4 (schematic, one core each, load average 10 to 13 on the 8 threads of the machine).

| sample | band 0 MHz | band 0 duty % | band 7 MHz, previous | band 7 MHz, shortened | band 7 duty %, previous | band 7 duty %, shortened | wall s, previous | wall s, shortened |
|---|---|---|---|---|---|---|---|---|
| 1 | 251.562 | 51.0533 | 786.367 | 785.990 | 51.8982 | 51.8917 | 172 | 147 |
| 2 | 242.156 | 50.6498 | 769.117 | 768.778 | 51.2883 | 51.2805 | 173 | 163 |
| 3 | 244.642 | 51.1671 | 776.413 | 775.529 | 51.2587 | 51.2325 | 172 | 155 |
| 4 | 246.119 | 51.7013 | 775.873 | 775.573 | 53.1235 | 53.1328 | 136 | 116 |

The band-0 figures are the same to every printed digit in both decks, because band 0 keeps its step and its window. The band-7 duty moves by -0.026 to +0.009 point and its frequency by -0.05 to -0.11 %, because its period now comes from rises 3 to 5 and its window is cycles 10 to 19. The CPU time of each run was within 6 s of its wall time, and the time points fell from about 3900 to 3250 a sample, so a sample still costs about 35 ms of CPU time a point and 110 to 160 s in all.

## Duty operating point

Every duty run starts from the transient operating point, with two ring nodes held by .ic. By default ngspice tries Newton iteration, then dynamic and true gmin stepping, then source stepping. A profile of sample 1 at ss_hot (the deck that signoff sim wrote, run by hand with rusage after each run, load average about 6) gave 126 s of CPU time. The four operating points took 3591, 2693, 3528 and 2050 iterations, which is 49 s at about 4 ms an iteration for the 1309 equations. Gmin stepping failed in both coarse runs and succeeded in both main runs, which start from the state the coarse run left.

Source stepping alone finds band 7's operating point in about 330 iterations, and the coarse period comes out the same to all seven digits that the measurement keeps. Band 7's runs therefore skip gmin stepping (option gminsteps=0). Band 0 keeps the default, because its figure depends on the path to its operating point. With source stepping alone in band 0's coarse run, its period moved by 0.13 %, the main run's step with it, and the band-0 duty of sample 1 from 51.053 to 50.782 %. With source stepping in all four runs it went to 50.869 %. The next check ran both decks with signoff sim at ss_hot, two samples at a time, at a load average of 8 to 13.

| sample | band 7 MHz, before | band 7 MHz, after | band 7 duty %, before | band 7 duty %, after | CPU s, before | CPU s, after |
|---|---|---|---|---|---|---|
| 1 | 785.990 | 785.969 | 51.8917 | 51.8927 | about 144 | 113 |
| 2 | 768.778 | 768.778 | 51.2805 | 51.2804 | about 160 | 114 |
| 3 | 775.529 | 775.555 | 51.2325 | 51.2341 | 148 | 126 |
| 4 | 775.573 | 775.581 | 53.1328 | 53.1361 | 111 | 98 |

All band-0 figures are unchanged to the printed digits. CPU times marked "about" are the wall time less 3 s, since those runs were not sampled.

This cut was withdrawn. In the next CI run, source stepping alone failed on band 7's main run at ff_cold for samples 8 and 10 ("Transient op failed, timestep too small"), so those two samples printed no duty. Band 7's runs take the default path again, and signoff sim of the duty bench at ff_cold on that deck ran all 20 samples, with duties of 49.48 to 52.49 % (52.49 % at sample 8) in 9.7 minutes of wall time.

## Band 0 cost and accuracy

Band 0's two runs are now most of a sample (in the profile 21 s of operating point and 48 s of transient out of 126 s). They are kept as they are, because any change to them moves the band-0 figure by up to 0.3 point.

That figure is not converged in the step. Runs of band 0 alone from the deck of sample 1 at ss_hot, made by hand with source stepping and a fixed step, gave these single-cycle duties over cycles 14 to 23.

| step | single cycles, % | duty % | MHz |
|---|---|---|---|
| 100 ps (the bench, 40 steps a cycle) | 50.62 to 51.37 | 51.053 | 251.562 |
| 80 ps | 50.75 to 51.04 | 50.914 | 251.860 |
| 40 ps | 50.81 to 50.82 | 50.822 | 252.525 |
| 25 ps | 50.83 to 50.84 | 50.842 | 252.674 |

The band-0 runs at 40 and 25 ps took 62 and 83 s of CPU time at a load average of about 10. Band 7 at 32 ps gives single cycles within ±0.02 point. The clk_out edges come from the same output buffer in both bands, so the error follows the absolute step and not the steps a cycle, and the band-0 figure of the bench lies about 0.2 point high and 0.4 % low in frequency in this sample. The 40 ps run also shows that band 0 settles over about 11 cycles (268 MHz at cycle 3, 250.9 at cycle 7 and 252.5 from cycle 11 on), so the window of cycles 14 to 23 is needed.

## Run times

The previous decks (main) and the present ones were timed with signoff sim on the schematic. Wall time is that of signoff sim, and CPU time that of its ngspice run, sampled every 2 s.

| bench | corner | deck | wall s | CPU s | load average |
|---|---|---|---|---|---|
| vco | tt | previous | 395 | 378 | 9 to 12 |
| vco | tt | present | 358 | 319 | about 10 |
| drift | tt | previous | 595 | 575 | 9 to 12 |
| drift | tt | present | 483 | 463 | 7 to 10 |
| duty, one sample | ss_hot | previous | 136 to 173 | 134 to 170 | 10 to 13 |
| duty, one sample | ss_hot | present | 103 to 132 | 98 to 126 | 8 to 10 |

The vco figures of both decks agree to every printed digit (100 figures). In the drift bench only the search results differ, as described above.

## Rejected ways

| way | result |
|---|---|
| stop the run at the 13th edge with ngspice's `stop when` and `resume` | bands 1 to 7 agreed to 1e-6, but band 0 at 0.7·VDD (20 steps a cycle) moved from 498.40 to 495.88 MHz, and T0 and s of band 0 by 4.6 % and 1.0 % |
| one run a band at a fixed 30 ps (band 7) and 80 ps (band 0), source stepping throughout, no coarse runs | 66 to 73 s of CPU time a sample at ss_hot (samples 1 to 4, load average about 10), band 7 moved by +0.011 to +0.027 point and band 0 by -0.18 to +0.17 point |
| KLU in place of Sparse | 16 % faster on one vco run, and band 0 at 0.7·VDD moved from 498.40 to 497.54 MHz |

Band 0 at the top of the window in the vco bench runs at 20 steps a cycle and its frequency is sensitive to rounding at the 0.2 to 0.5 % level, so no change of solver or step pattern was kept.
