# Loop bench: where its CPU time goes

Every run of the loop bench spends about 90 % of its CPU time loading the matrix, which is the evaluation of the PSP transistor models. In the lock run at tt (the deck of the last CI run, by hand) the matrix load took 201 of 223 s, factoring 8 s and solving 3 s. The CPU time of a run therefore follows the number of transistors times the number of Newton iterations. The settling runs hold 605 transistors, the ring points 367 and the whole-loop transistor runs 789 (counted from the decks). About a fifth of the settling runs' solver points are rejected (1874 of 8671 in that lock run), whatever the maximum step.

| change | runs | CPU time | figures | kept |
|---|---|---|---|---|
| still ring stages as two multiplied instances | settling runs, bias_vn | lock run 223.8 to 204.2 s | within 2 ps a cycle | yes |
| eight serializer clock pins as one instance with m=8 | ring points, probe, transistor, settled | 28 fewer transistors | identical in a short test | yes |
| release at a 0.5 ns maximum step | release | about 11 % | within 0.5 ps, same stop | yes |
| release started on the table points around its path | release | none, wall time only | identical | yes |
| shorter step run | step | | agree_freq_step falls | no |
| 33 ps maximum step in the transistor runs | probe, transistor, settled | 23 % fewer points | fb moves 86 ps in 3 cycles | no |
| fewer ring rises | ring points | | table moves 0.6 to 0.8 % | no |
| source stepping first for the operating point | ring points | about 22 % a point | identical, or 0.008 % where gmin stepping had converged | yes |
| xtrtol=2, 3 or 7 | lock | 18 to 40 % | a cycle's error moves 4 to 32 ps | no |
| reltol=2e-3 | release, step | 15 to 20 % | release scatter 2.0 to 4.2 ps, agree_freq_step 12.49 to 11.59 % | no |
| method=gear | lock | 39 % more | | no |
| vntol=1e-5 abstol=1e-10 | lock, release | about 5 % | settle_us one cycle earlier | no |
| step run at a 0.5 ns maximum step | step | about 7 % | within scatter, but scatter before the step up at ff_cold | no |

## The bench at tt

The bench was run at tt (signoff sim of the loop bench, schematic) with the multiplied instances and the earlier start, first with the release at 0.2 ns and then with every change. The last CI run at tt is the comparison, with eight benches side by side.

| run | load average | release starts | release | step | bench | CPU time |
|---|---|---|---|---|---|---|
| last CI run | about 8 | 8.2 min | 40.5 min | 21.9 min | 49.0 min | |
| release at 0.2 ns | 5.7 to 15.9 | 4.7 min | 32.9 min | 16.0 min | 37.6 min | 4362 s |
| every change | 3.4 to 7.6 | 2.4 min | 23.6 min | 13.9 min | 29.6 min | 4291 s |

The CPU time of a run grows with the machine's load, so the two CPU times above are not a measure of the release's step alone. In the last run the step run could start only at 15.7 minutes, when the transistor run freed a slot, and it ended 3.6 minutes after the release.

Every printed figure at tt agrees with the last CI run within the following. The table's frequencies moved by 0.009 to 0.050 MHz (at most 0.008 %), which is of the order of the ring points' own scatter (0.021 MHz at VDD/2, below), and Kvco at the lock point by 0.04 %. The release's figures moved by at most 0.38 ps, and phase_step_error_pct from 4.58 to 4.64 %. freq_step_error_pct went from 12.67 to 12.49 %, and the lock run's cycle scatter from 1.91 to 2.98 ps. The settled run's figures moved most, its mean error from 67.87 to 71.72 ps, its first error from 170.70 to 167.81 ps, its fit residual from 1.67 to 3.33 ps and phase_error_ps from 2.73 to 2.80 ps. The settled run starts at the lock run's vctrl and vc1, which were 40 and 50 uV lower than in the CI run. That is the shift of the lock point that the table's 0.027 MHz rise near VDD/2 gives at 553 MHz/V, and it slows the transistor ring by 4e-5 of its frequency, so fb lags a few picoseconds more by the settled run's last cycles. The settled deck of the last tt run, run by hand with the eight clock pins as separate instances, gave a mean error of 70.75 ps, a first error of 168.27 ps, a fit residual of 1.68 ps, a pump gain of 9.751 uA and phase_error_ps of 2.96 ps, against 71.72, 167.81, 3.33, 9.557 and 2.80 with m=8. That is the settled run's own numerical scatter, since both forms are the same circuit. locked, power_mw and the transistor run's counts are unchanged. icp_up_ua and bias_pole_mhz moved in their last digit, because the block runs are taken at the table's lock point, which moved by 0.1 mV.

## Gate load of the settling runs

The ring's gate load on vn and vp was five whole ring_stage instances held still. The three held with their input low are identical, and so are the two held high, so one instance with m=3 and one with m=2 carry the same load with 44 transistors instead of 110. This ngspice (45) applies m on a subcircuit instance to every device inside it. The check below is the bias at the tt lock point (0.623989 V) with each form of the load, an operating point and an AC run from vctrl. The pole is where the mean of the vn and vp responses falls by 3 dB.

| gate load | vn | vp | pole |
|---|---|---|---|
| five instances | 0.325981 V | 0.779585 V | 73.80 MHz |
| m=3 and m=2 | 0.325981 V | 0.779585 V | 73.80 MHz |
| two instances without m | 0.325981 V | 0.779585 V | 84.09 MHz |

A dropped multiplier would move the pole by 14 %, so the check can tell. The lock run of the last CI run at tt, run by hand with each load on the same loaded machine, took 223.8 s and 204.2 s of CPU time. Its single-cycle phase errors moved by at most 2.0 ps, its static error from -32.93 to -32.68 ps, and its cycle scatter stayed at 1.91 ps. The saving is 9 % and not the 38 % that the stages' share of the ring would suggest, because the detector's five flip-flops, the pump, the preset and the bias hold most of the 605 transistors.

The eight serializer clock pins on clk_out are likewise one clock_pin instance with m=8. In a 6 ns transient driving clk_out through 500 ohm, both forms gave the same edge delay (2.70543 ns) and supply charge (0.224685 pC) to six digits, while a single pin without m gave 0.0283 pC. In the ring point at band 3 and VDD/2 (the last CI run's deck at tt, by hand) m=8 gave 586.770 MHz against 586.746 MHz. That is inside the ring points' numerical scatter, since raising the 100 fF wire on clk_out by 1 aF gave 586.725 MHz and raising the 30 fF on vn by 0.3 aF gave 586.760 MHz. Listing the eight pins in reverse order gave the same 586.746 MHz.

## Maximum step of the release run

The lock deck at tt was run by hand at three maximum steps, with the multiplied gate load.

| maximum step | CPU time | accepted / rejected points | largest change of a cycle's error | static error | cycle scatter |
|---|---|---|---|---|---|
| 0.2 ns | 204.2 s | 6820 / 1850 | | -32.68 ps | 1.91 ps |
| 0.5 ns | 180.9 s | 5591 / 1876 | 2.7 ps | -33.21 ps | 4.10 ps |
| 1 ns | 178.2 s | 5230 / 1869 | 6.3 ps | -33.58 ps | 2.09 ps |

A step of 1 ns saves little more than 0.5 ns and moves single cycles by twice as much. The lock and step runs keep 0.2 ns, because their scatter must stay under 5 ps. The release run's figures are means over 32 cycles, a settling time against a 50 ps band and a lock test on the drift of 32-cycle means, so it takes 0.5 ns. The release deck of the last CI run at tt was run by hand at 0.5 ns to that run's stop (3.248 us), and both records were measured by the same script.

| figure | 0.2 ns, CI run | 0.5 ns, by hand |
|---|---|---|
| accepted points | 46864 | 39490 |
| first check that passes the lock test | 3.248 us | 3.248 us |
| settle_us | 1.616 | 1.616 |
| settle_phase_error_ps | 8.74 | 9.26 |
| settle_scatter_ps | 1.76 | 1.14 |
| settle_max_error_ps | 28.87 | 28.46 |
| settle_vctrl_v | 0.6218 | 0.6218 |
| phase_step_error_pct | 4.52 | 4.49 |

The script takes the model's parameters from the printed, rounded figures, so its phase step agreement is 4.52 % where the bench printed 4.58 %. The drift of the lock test differed by at most 0.4 ps at each of the 17 checks from 1.968 to 3.248 us. The run at 0.5 ns took 1346 s of CPU time.

## Start of the release run

The release run reads the oscillator table only between the lowest and highest vn that it passes through, and d_osc interpolates between neighbouring points only. A d_osc driven by a vn ramp inside the middle three points of the tt table put its 500th and 550th rises at the same times (to seven digits) with those three points as with all seven. The release therefore starts once it has the table points of the lock segment and the preset point, with one more point beyond each side, and the other table points run beside it. The points are submitted nearest the lock side first, three at a time, and each further point only when one finishes, so that none queues ahead of the release run. At tt the release's vn went from 0.3208 to 0.3270 V, below the preset point's 0.3242 V, which is why one point beyond is kept on each side. After the run the bench checks that vn stayed inside the points it was given, and runs the release again on the whole table if it did not. The lock point from the whole table must equal the one from the release's points, or the bench fails.

## Step run length

agree_freq_step is the largest difference between the model and the step run over the whole run after the step. The difference grows towards the end of the run at every corner of the last CI run, and its largest value lies in the last cycle at tt and ff_cold.

| cycles after the step | 20 | 40 | 60 | 80 | whole run |
|---|---|---|---|---|---|
| tt, 80 cycles | 4.21 % | 8.75 % | 11.08 % | 12.67 % | 12.67 % |
| ss_hot, 110 cycles | 7.00 % | 8.28 % | 9.18 % | 10.42 % | 12.14 % |
| ff_cold, 60 cycles | 4.90 % | 7.41 % | 10.26 % | | 10.26 % |

A shorter run would print a smaller figure by leaving out the cycles that set it, so the step run keeps its length.

## Transistor runs

The whole-loop runs take a 25 ps maximum step, about 67 points of the 600 MHz ring's period. The probe run of the last CI run at tt, run by hand at 33 ps, took 2032 points instead of 2627 (131 s of CPU time), but its three fb edges moved by 22, 48 and 86 ps, which is 0.14 % of the ring's frequency. The transistor runs place their reference edges from the probe and judge errors of a few picoseconds, and the ring points use the same 25 ps step, so the step was not changed.

## Ring points

Each ring point measures tap0 over the ten periods before the 17th rise, and the ring is still settling there. In the last CI run at tt the 10 periods from the 3rd rise gave 428.90, 590.34 and 758.90 MHz at 0.25, 0.5 and 0.75 of VDD, against 426.37, 586.75 and 753.99 MHz from the 5th rise. Two fewer rises would move the table by 0.6 to 0.8 %, which moves the lock point, so the ring points were left as they are.

## Solver settings of the settling runs

ngspice lowers trtol from 7 to 1 in every run that holds XSPICE devices, and says so in each log ("Reducing trtol to 1 for xspice 'A' devices"), which is why `.option trtol` changed nothing in these runs. `set xtrtol=N` in the control section overrides it. The lock deck of the last CI run at tt was run by hand with each setting. The load ranged from 5 to 13, so the CPU times are a guide only, while the point counts do not depend on the load.

| setting | CPU time | accepted / rejected points | largest change of a cycle's error | static error | cycle scatter |
|---|---|---|---|---|---|
| as in the bench | 224.8 s | 6826 / 1853 | | -32.78 ps | 2.98 ps |
| xtrtol=2 | 185.1 s | 5519 / 1106 | 4.45 ps | -31.43 ps | 4.10 ps |
| xtrtol=3 | 163.4 s | 4877 / 841 | 13.99 ps | -45.16 ps | 3.35 ps |
| xtrtol=7 | 135.9 s | 3779 / 358 | 32.35 ps | -40.59 ps | 10.30 ps |
| method=gear maxord=2 | 312.7 s | 8823 / 2673 | 4.76 ps | -35.92 ps | 2.57 ps |

The release deck of the same run was run by hand to that run's stop (3.248 us) with reltol=2e-3, and with reltol=2e-3 and xtrtol=2. Each record was measured by the same script, which takes the model's parameters from the printed, rounded figures, so its phase step agreement reads 4.54 % where the bench printed 4.64 %.

| figure | CI run | reltol=2e-3 | reltol=2e-3, xtrtol=2 |
|---|---|---|---|
| accepted points | 39461 | 30245 | 22331 |
| CPU time | 1346 s (0.5 ns, earlier by hand) | 1146 s | 919 s |
| first check that passes the lock test | 3.248 us | 3.168 us | 3.088 us |
| settle_us | 1.616 | 1.576 | 1.516 |
| settle_phase_error_ps | 9.08 | 7.76 | 17.14 |
| settle_scatter_ps | 1.97 | 4.23 | 9.09 |
| settle_max_error_ps | 28.49 | 27.60 | 49.54 |
| settle_vctrl_v | 0.6217 | 0.6217 | 0.6218 |
| phase_step_error_pct | 4.54 | 4.73 | 5.02 |

Single cycles moved by up to 13 and 22 ps. The release's stop and its scatter follow single cycles, so neither setting was kept. The step deck of the same run with reltol=2e-3 took 21338 points instead of 26761, but moved step_static_error_ps from -51.81 to -49.60 and freq_step_error_pct from 12.49 to 11.59 %, against 0.18 % between the last two CI runs.

The lock deck with vntol=1e-5 and abstol=1e-10, run side by side with the unchanged deck on a quiet machine, took 177.8 s against 188.5 s and 30487 Newton iterations against 31775, and moved single cycles by up to 2.0 ps. The release deck with the same setting stopped at the same check with 39449 points, but its settle_us went from 1.616 to 1.596 us, settle_phase_error_ps from 9.08 to 9.47 and settle_max_error_ps from 28.49 to 29.04, so 5 % was not worth the move of the settling time.

The step deck at a 0.5 ns maximum step held its figures at tt (-51.78 ps and 12.44 %) and at ff_cold (-34.41 against -33.49 ps, 9.84 against 9.97 %, the same script on both records). Its Newton iterations fell by only 7 % (126427 to 117412 at tt), because the rejected points at the edges (7778 and 7787) stay. The scatter of the eight cycles before the step went from 11.8 to 13.4 ps at ff_cold, already above the 5 ps that the step and lock runs are held to, so the step run keeps 0.2 ns.

## Order of the runs

Once the release starts, the other two slots hold the rest of the table, the lock, probe, transistor, step and settled runs. In the last CI run at tt these took 66 slot-minutes, so two slots need at least 33 minutes against the release's 36. The step run waits for the lock run, which waits for the whole table, and that chain (table, lock, step) took 33 minutes. Starting the probe and the transistor run beside the rest of the table, which the lock point would allow, saves at most 2 minutes in that schedule and none while the release is the longest run, so the order was left as it is. The release does now take its slot before the rest of the table is submitted (doc note loop-bench-wall-time).
