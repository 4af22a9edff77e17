# Ring benches: run time

The vco, duty and drift benches each time the ring over a count of edges in a transient that starts from a held node and the bias at its operating point. Their cost is set by the number of time points, which is the run length over the maximum step, and in the duty bench also by its operating points. The runs now end shortly after the last edge that is measured, and the maximum step of every figure that is already settled is kept.

## Run lengths

In the vco bench every run keeps its step (a fiftieth of the period of the band below at the bottom of the window, 5 ns for band 0) and its window (rises 5 to 13 of tap0). The 13th rise comes at about 12.2 to 12.5 periods, so a run now ends 13.5 periods of the nearest point that is slower: the band below for the bottom of the window, and the point just measured for the middle and the top. The drift bench ends its band-table runs at 13.5 periods of the band below. In both benches a run that misses its 13th rise is repeated so that it ends 10 periods after its 5th rise, with the period taken from its rises 3 to 5, and only a run without those rises falls back to 42 periods of the step's period. The unstarved run of the vco bench ends after 16 of its periods, taken as 2.8 times band 7 at the top of the window, and is repeated at 8 ns if its 15th rise is missing.

The trajectory does not depend on the end time while the step is kept, so every figure of both benches is unchanged to the printed digits at tt (100 vco figures, and the 33 drift figures before the search change below).

A ring that slows down after its start used to miss its 13th rise again in the run of 14 periods from its rises 3 to 5. In the search at tt, 600 MHz picked at -40 °C and held at 125 °C, the ring ran rises 3 to 5 at 1.60 ns and the next eight at 1.66 ns, so two steps of that search each took a short run, a second one of 681 and 618 points and a third of 42 periods (1898 points). At ff_cold a step that lost the ring at 0.1 of VDD ran its 42-period run twice, with the same result. With the second run ending 10 periods after the 5th rise, and no run repeated at its own length, signoff sim of the drift bench gave every one of its 25 figures to the printed digits of the last CI run, at tt in 30 runs and 19305 time points in place of 32 runs and 22841 points (341 s of CPU time at a load average of 12 to 15), and at ff_cold in 29 runs and 20740 points in place of 30 and 22598 (300 s at about 10). Band 0 at 125 °C at ff_cold still needs its 42-period run, because it runs its rises 3 to 5 at 1.8 ns and settles near 2.8 ns.

Run by hand side by side at tt at a load average of 5 to 7, the previous drift deck took 372 s of CPU time and the present one 343 s. The saving is smaller than the share of points, because the points saved were those of long runs at a step small for their ring, which take fewer iterations each. The rest is 16 band-table runs and 8 to 10 search runs of about 640 points each, so 250 s a corner needs fewer or shorter runs, and either would change the figures.

## Drift search

The search for the control voltage that holds 400 or 600 MHz used to make four secant steps from VDD/2, the first one taking the frequency to move by five times itself over the supply. The bands move by about 1.1 times their frequency over the supply (vco bench), so that step went about a fifth of the way, and after four steps the frequency still missed the target by up to 0.18 % at tt. The first step now takes 1.1 times the frequency, and the search stops once a step lands within 0.1 % of the target, which is about the scatter of the measurement itself from one step to the next. At tt the four searches took 2, 4, 2 and 2 runs in place of 16, and every end frequency lies within 0.1 % of its target (399.78, 599.99, 400.38 and 599.98 MHz). The control voltages moved by -0.00045, -0.0019, +0.0005 and -0.00014 of VDD. The largest of them (0.657 of VDD, 600 MHz picked at 125 °C and held at -40 °C) moved away from its 0.7 limit, and the one that moved most (0.163 to 0.161, 600 MHz picked at -40 °C) was already below its 0.3 limit and now ends at 599.99 MHz in place of 601.10 MHz.

## Duty

Band 7 at 0.7·VDD settles quickly. In a 45-cycle run of sample 1 at ss_hot the mean duty of any ten cycles from cycle 4 on lies within 0.01 point of the mean of cycles 14 to 23 (51.898 %). Its period is therefore found over rises 3 to 5 of an 8 ns run at a 30 ps step (24 ns if that run is too short), and the main run at 40 steps a cycle is averaged over cycles 10 to 19. The 5th rise came at 4.0 to 7.0 ns in all 60 samples of the last CI run, so the 8 ns run keeps a margin of 14 %.

Band 0 at 0.3·VDD has a single run at a fixed 40 ps step, averaged over cycles 14 to 23. Its length is 24 times a bound on its period of 2.5 band-7 periods plus 1.1 ns, which lies above the band-0 period of every sample at every corner in CI (band 0 ran at 2.5 band-7 periods plus 0.72 to 0.96 ns), and the run is repeated at 1.5 times that length if its 24th rise is missing. In the 60 samples of the last CI run the 24th rise came at 21.1 to 23.0 times the bound, so the run keeps a margin of 4 %. The coarse run that used to set band 0's step is gone, together with its operating point. The section on band 0 below gives the reason for the fixed step.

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

That failure came from a main run that started without a reset, from the state that the coarse run left. Every duty run is now reset first and finds its operating point by source stepping alone (option gminsteps=0, set again after each reset, which restores the deck's options). From a reset, source stepping found every operating point of all 20 samples at ff_cold (signoff sim of the duty bench, no errors), including samples 8 and 10, whose band-7 coarse edges match those of the CI run. The same deck run by hand outside signoff sim draws another mismatch, and on such a draw at ff_cold band 7 gave 1166.26 MHz and 52.4421 % on both the present deck and the previous one. At tt the four runs of sample 1 took 2216, 4920 and 12164 iterations in all, operating point included, against 5164, 8044, 8824 and 11938 for the previous deck. The operating points alone took about 450 iterations each, against 3400 to 3700.

## Band 0 cost and accuracy

Band 0's two runs used to be most of a sample (in the profile 21 s of operating point and 48 s of transient out of 126 s), and its figure was not converged in the step.

That figure is not converged in the step. Runs of band 0 alone from the deck of sample 1 at ss_hot, made by hand with source stepping and a fixed step, gave these single-cycle duties over cycles 14 to 23.

| step | single cycles, % | duty % | MHz |
|---|---|---|---|
| 100 ps (the bench, 40 steps a cycle) | 50.62 to 51.37 | 51.053 | 251.562 |
| 80 ps | 50.75 to 51.04 | 50.914 | 251.860 |
| 40 ps | 50.81 to 50.82 | 50.822 | 252.525 |
| 25 ps | 50.83 to 50.84 | 50.842 | 252.674 |

The band-0 runs at 40 and 25 ps took 62 and 83 s of CPU time at a load average of about 10. Band 7 at 32 ps gives single cycles within ±0.02 point. The clk_out edges come from the same output buffer in both bands, so the error follows the absolute step and not the steps a cycle, and the band-0 figure of the bench lies about 0.2 point high and 0.4 % low in frequency in this sample. The 40 ps run also shows that band 0 settles over about 11 cycles (268 MHz at cycle 3, 250.9 at cycle 7 and 252.5 from cycle 11 on), so the window of cycles 14 to 23 is needed.

Band 0 therefore runs once at a fixed 40 ps step. At 40 ps the figure no longer depends on the path to the operating point. Sample 1 at tt gave 50.8672 % on the default path and 50.8661 % by source stepping, at 301.32 MHz in both, and single cycles lay within ±0.05 point. The same run took 65 ps to 50.7212 % and 50 ps to 50.8461 %. Sample 4 at tt gave 51.6818 % and 295.278 MHz at 40 ps against 51.6729 % and 295.557 MHz at 25 ps, and 51.5559 % and 293.972 MHz on the previous deck.

The duty bench was run with signoff sim on the schematic, on the previous deck and on the present one. At tt both decks ran samples 1 to 4, two at a time. At ss_hot and ff_cold the present deck ran samples 1 and 2, and the previous figures are those of the last CI run, whose band-7 runs skipped gmin stepping at every corner (on the default path band 7 of samples 1 and 2 at ss_hot gave 785.990 and 768.778 MHz, and 51.8917 and 51.2805 %, as the table of the operating point shows).

| corner | sample | band 0 MHz, previous | band 0 MHz, present | band 0 duty %, previous | band 0 duty %, present | band 7 MHz, previous | band 7 MHz, present | band 7 duty %, previous | band 7 duty %, present |
|---|---|---|---|---|---|---|---|---|---|
| tt | 1 | 300.319 | 301.32 | 50.8975 | 50.8661 | 990.449 | 990.449 | 50.7725 | 50.7725 |
| tt | 2 | 289.613 | 290.868 | 50.8055 | 50.7983 | 972.147 | 972.147 | 50.2153 | 50.2153 |
| tt | 3 | 289.155 | 290.269 | 51.0374 | 51.1038 | 969.974 | 969.974 | 50.025 | 50.025 |
| tt | 4 | 293.972 | 295.278 | 51.5559 | 51.6818 | 982.125 | 982.125 | 51.8223 | 51.8223 |
| ss_hot | 1 | 251.562 | 252.525 | 51.0533 | 50.8215 | 785.969 | 785.969 | 51.8927 | 51.8927 |
| ss_hot | 2 | 242.156 | 243.265 | 50.6498 | 50.7793 | 768.778 | 768.778 | 51.2804 | 51.2805 |
| ff_cold | 1 | 370.824 | 372.167 | 51.6215 | 51.5977 | 1319.88 | 1319.87 | 50.6527 | 50.6531 |
| ff_cold | 2 | 357.165 | 358.953 | 51.5459 | 51.5233 | 1298.57 | 1298.57 | 50.1345 | 50.1346 |

Band 7 is unchanged to within 0.0004 point. Band 0 moved by -0.23 to +0.13 point and by +0.33 to +0.50 % in frequency, towards the figures of the finer steps above. On tt sample 1, run by hand side by side, the previous deck took 139 s of CPU time and the present one 90 s at a load average of about 10, and 112 s and 63 s at 5 to 7. With signoff sim the four tt samples took 503 s of CPU time on the previous deck (load average about 11) and 330 s on the present one (13 to 15), the two ss_hot samples 155 s and the two ff_cold samples 163 s (load average 11 to 13). The 20 samples at tt took 1628 s of CPU time and those at ff_cold 1688 s, run at the same time two samples each, at a load average of 6 to 7, and the 20 at ss_hot 1506 s, three at a time at 4 to 6. Over the 20 samples the duty spans 49.525 to 52.652 % at tt, 49.710 to 54.081 % at ss_hot (band 7 above 53 % in 8 samples, 53.057 to 54.081 %) and 49.476 to 52.466 % at ff_cold. Band 0 alone spans 49.874 to 52.067 %, 49.710 to 52.459 % and 50.603 to 52.466 %, against 49.706 to 51.887 %, 49.858 to 52.171 % and 50.472 to 52.336 % in the last CI run (18 samples at ff_cold). The hand-run draw at ff_cold above took 77 s on the present deck and 129 s on the previous one.

A sample still costs about 19000 iterations at 3 to 5 ms each, depending on the load, of which band 0's run is 12000, so 30 s a sample is out of reach without a coarser step or fewer cycles, and both would make band 0 less exact.

## Duty sample profile

The deck that signoff sim wrote for tt sample 1 was run by hand with ngspice's rusage after each run, at a load average of 3 to 4 (schematic).

| run | time points | iterations, operating point included | analysis s |
|---|---|---|---|
| band 7, coarse | 364 | 2216 | 9.5 |
| band 7, main | 962 | 4920 | 21.1 |
| band 0 | 2544 | 12164 | 52.2 |

The whole run took 87.5 s of CPU time. The other 4.7 s are the four loads of the deck (the first one and the reset before each run), each about 1.4 s of subcircuit and parameter expansion of the kit's corner libraries. Every operating point takes about 450 iterations of source stepping. In band 0's run the matrix load, which is the transistor model evaluation of the 1309 equations, took 49.7 s of the 54.9 s, against 2.5 s for factoring and 0.7 s for solving, so the cost follows the number of iterations and nothing else. A transient point takes 4.6 iterations at the 40 ps step and 3.8 at 20 ps.

The band-0 run reaches its 24th rise at 23.9 of its periods, and 24 bounds end it 1.0 to 3.4 periods later. The band-7 coarse run is held to about 25 ps by the truncation error during the ring's start, not by its 30 ps step, so it has 324 points in 8 ns against 364 in 9 ns. Both runs keep their steps, so every figure is unchanged. The decks before and after were run by hand side by side on tt sample 1 at a load average of 6 to 10.

| deck | time points | iterations | CPU s |
|---|---|---|---|
| previous (9 ns coarse run, 25 bounds) | 3870 | 19300 | 84.9 |
| present (8 ns, 24 bounds) | 3729 | 18621 | 78.7 |

signoff sim of the duty bench on the schematic printed the same figures to every digit as the last CI run for tt samples 1 to 4 and for ss_hot and ff_cold samples 1 and 2, with no repeated run (table below). The four tt samples took 346 s of CPU time at a load average of 5 to 11, and the previous deck 293 s at 6 to 8 right after, which shows how far the load moves the CPU time of one run on this machine. The count of iterations is the better measure of the cut.

| corner | sample | band 0 MHz | band 0 duty % | band 7 MHz | band 7 duty % | CPU s of the corner's run | load average |
|---|---|---|---|---|---|---|---|
| tt | 1 | 301.32 | 50.8661 | 990.449 | 50.7725 | 346 for 4 samples | 5 to 11 |
| tt | 2 | 290.868 | 50.7983 | 972.147 | 50.2153 | | |
| tt | 3 | 290.269 | 51.1038 | 969.974 | 50.025 | | |
| tt | 4 | 295.278 | 51.6818 | 982.125 | 51.8223 | | |
| ss_hot | 1 | 252.525 | 50.8215 | 785.969 | 51.8927 | 170 for 2 samples | 9 to 13 |
| ss_hot | 2 | 243.265 | 50.7793 | 768.778 | 51.2805 | | |
| ff_cold | 1 | 372.167 | 51.5977 | 1319.87 | 50.6531 | 172 for 2 samples | 12 to 15 |
| ff_cold | 2 | 358.953 | 51.5233 | 1298.57 | 50.1346 | | |

## Band 0 window and solver settings

A run of tt sample 1's band 0 for 30 cycles at 40 ps gave these single cycles. The duty reaches its settled level by cycle 9 and the period by cycle 6, but the period still drifts from 3320 ps over cycles 10 to 19 to 3314 ps over cycles 25 to 30. A window of cycles 10 to 19 would end the run four cycles earlier and give 50.863 % and 301.15 MHz, against 50.866 % and 301.32 MHz for cycles 14 to 23, so it would make band 0 less settled and was not taken.

| cycle | 1 | 2 | 3 | 4 | 5 | 6 | 7 | 8 | 9 | 10 | 14 to 23 |
|---|---|---|---|---|---|---|---|---|---|---|---|
| period ps | 2416 | 2934 | 3121 | 3246 | 3301 | 3318 | 3319 | 3315 | 3319 | 3320 | 3316 to 3323 |
| duty % | 35.45 | 46.69 | 48.91 | 49.90 | 50.41 | 50.66 | 50.71 | 50.78 | 50.87 | 50.89 | 50.82 to 50.89 |

The same band-0 run (tt sample 1, 40 ps) was repeated by hand with other solver settings. None of them cuts the iterations by more than 2 %, and each moves the duty by 0.005 to 0.03 point, as much as halving the step does (0.007 point) or more.

| setting | band 0 MHz | band 0 duty % | transient iterations | time points |
|---|---|---|---|---|
| bench | 301.32 | 50.8661 | 11711 | 2544 |
| KLU | 301.321 | 50.8611 | 11718 | 2548 |
| abstol=1e-10 | 301.326 | 50.8363 | 11678 | 2548 |
| vntol=1e-5 | 301.312 | 50.8441 | 11536 | 2548 |
| abstol=1e-10 and vntol=1e-5 | 301.339 | 50.8355 | 11487 | 2534 |
| noopiter (operating point 352 iterations in place of 453) | 301.303 | 50.8596 | 11737 | 2547 |
| 20 ps step | 301.658 | 50.8727 | 17726 | 4636 |
| 80 ps maximum step with trtol=1 | 301.199 | 50.8784 | 25260 | 6399, 2159 of them rejected |

The 20 ps run took 74 s of CPU time against 56 s for the bench's step, at a load average of 8 to 13.

## Band code and control voltage without a reset

The vco and drift benches used to set the band code and the control voltage of every run with alterparam and a reset. A reset reloads the deck, and the subcircuit and parameter expansion of the kit's corner libraries takes about 1.1 s of CPU time each time (6.4 s for six loads of the vco deck by hand), against 25 runs in the vco bench and about 30 in the drift bench. The band lines and vctrl are now set with alter on their sources. The drift bench runs without a reset. The vco bench keeps the reset for the three runs of band 0 and for the unstarved run, which needs the .if on full. Each operating point is found on the default path as before, and took the same number of iterations with and without the reset.

Band 0 keeps its reset because of its top point. It runs at 20 steps a cycle at tt and 16 at ff_cold, and its figures move with any change of the numerical path. With every vco run reset-free, signoff sim at tt moved 8 of the 100 figures, all from that run (f_hi_mhz of band 0 from 498.40 to 496.59 MHz and its t0_ps from 461.1 to 475.8 ps), and at ff_cold it moved f_hi_mhz of band 0 from 605.66 to 600.59 MHz and t0_ps from 464.3 to 492.8 ps. The CI deck with KLU in place of Sparse moved the same figures at ff_cold by -0.14 % and +0.4 %, so the reset-free band 0 was not within a scatter that could be shown.

The decks of the last CI run at tt, and the same decks with every run reset-free, were run by hand side by side (schematic, one core each).

| bench | deck | CPU s | wall s | load average |
|---|---|---|---|---|
| vco | reset before each run | 280.5 | 284 | 7 to 11 |
| vco | no reset | 260.4 | 265 | 7 to 11 |
| drift | reset before each run | 350.8 | 449 | 11 to 15 |
| drift | no reset | 330.7 | 436 | 11 to 15 |

The vco bench now skips 21 of its 25 resets. The CI deck and the present one, run by hand side by side at tt at a load average of 2 to 6, took 189.1 and 181.6 s of CPU time, with all 100 figures the same, so a reset costs less on a quiet machine than the 1.1 s measured at a load average of about 8.

signoff sim of the present vco deck on the schematic gave these results against the last CI run.

| corner | figures the same to every printed digit | CPU s | wall s | load average |
|---|---|---|---|---|
| tt | 100 of 100 | 257 | 262 | 4 to 6 |
| ss_hot | 100 of 100 (every run reset-free) | 246 | 284 | 6 to 9 |
| ff_cold | 95 of 100 | 242 | 245 | 4 to 6 |
| tt, under band_legs_swapped | 100 of 100 | 295 | 299 | 4 to 6 |

The five figures that moved at ff_cold are those of band 7 at the top of the window, by 1.5e-7 of their value (f_hi_mhz 1209.59517 to 1209.59536). Under the planted fault band_overlap still misses at -152.31 %.

In the drift bench the 8 drift figures and the 4 picked bands are unchanged to every printed digit at tt and ff_cold, and at ss_hot band 3 drifts by 0.0926872 %/K in place of 0.0926869 %/K. The search results moved by at most 8e-7 of VDD in vctrl_frac and 0.014 MHz in f_end_mhz (400.378 to 400.392 MHz at tt, 400 MHz picked at 125 °C and held at -40 °C), because the control voltage now reaches its source through alter with a rounding of its own and the search follows it. Every search still ends within 0.1 % of its target, and the case that lost the ring at ff_cold (600 MHz picked at -40 °C) still prints -1. signoff sim of the drift bench took 312 s of CPU time at tt (load average 7 to 11), 276 s at ss_hot and 311 s at ff_cold (6 to 9). The CI deck and the present one, run by hand side by side at tt at a load average of 2 to 3, took 266.6 and 253.2 s.

## Run times

The decks before the run lengths above and the decks with them were timed with signoff sim on the schematic. Wall time is that of signoff sim, and CPU time that of its ngspice run, sampled every 2 s.

| bench | corner | deck | wall s | CPU s | load average |
|---|---|---|---|---|---|
| vco | tt | before | 395 | 378 | 9 to 12 |
| vco | tt | shortened | 358 | 319 | about 10 |
| drift | tt | before | 595 | 575 | 9 to 12 |
| drift | tt | shortened | 483 | 463 | 7 to 10 |
| duty, one sample | ss_hot | before | 136 to 173 | 134 to 170 | 10 to 13 |
| duty, one sample | ss_hot | shortened | 103 to 132 | 98 to 126 | 8 to 10 |

The vco figures of both decks agreed to every printed digit (100 figures). In the drift bench only the search results differ, as described above.

## Rejected ways

| way | result |
|---|---|
| stop the run at the 13th edge with ngspice's `stop when` and `resume` | bands 1 to 7 agreed to 1e-6, but band 0 at 0.7·VDD (20 steps a cycle) moved from 498.40 to 495.88 MHz, and T0 and s of band 0 by 4.6 % and 1.0 % |
| one run a band at a fixed 30 ps (band 7) and 80 ps (band 0), source stepping throughout, no coarse runs | 66 to 73 s of CPU time a sample at ss_hot (samples 1 to 4, load average about 10), band 7 moved by +0.011 to +0.027 point and band 0 by -0.18 to +0.17 point |
| KLU in place of Sparse | 16 % faster on one vco run, and band 0 at 0.7·VDD moved from 498.40 to 497.54 MHz |
| band 7's coarse duty run at 60 ps in place of 30 ps | 326 points in place of 364, since the ring's start holds the step near 25 ps by its truncation error, and band 7 of tt sample 1 moved from 990.449 to 990.398 MHz and from 50.7725 to 50.7849 % |
| band 0's duty run started from the ring's metastable operating point with a 12 fC kick on node0, in place of the .ic, so that the bias lines start with the legs conducting | source stepping failed on the operating point (NaN in the bias) |
| band 0's duty window at cycles 10 to 19 | four cycles shorter, and less settled (section on the band 0 window) |
| every vco run without a reset, band 0 included | 7 % less CPU time at tt, but band 0 at the top of the window moved by -0.36 % at tt and -0.84 % at ff_cold (section on the band code without a reset) |

Band 0 at the top of the window in the vco bench runs at 20 steps a cycle and its frequency is sensitive to rounding at the 0.2 to 0.5 % level (0.8 % at ff_cold), so no change of solver or step pattern was kept, and its runs keep their reset.
