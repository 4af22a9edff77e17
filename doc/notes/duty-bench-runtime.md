# Duty bench: run time

The duty bench runs three transients a sample. Band 7's coarse run (30 ps step) finds the period over rises 3 to 5, band 7's main run at a fortieth of that period is averaged over cycles 10 to 19, and band 0's run at a fixed 40 ps step is averaged over cycles 14 to 23. Each run now pauses (ngspice stop and resume) where its last measured rise should have come, and resumes in short steps until that rise is there. No run is repeated from its start.

| run | target rise | first pause | resumed by | ends at the latest |
|---|---|---|---|---|
| band 7, coarse | 5 | 8 ns | 2 ns | 24 ns |
| band 7, main | 20 | 16 coarse periods after rise 5 | half a coarse period | 31.5 coarse periods |
| band 0 | 24 | 24 guesses of 3 band-7 periods plus 1 ns | a quarter of the guess | 36 guesses |

A run whose rise has not come by its last time point gives no duty, as before, and its limits are the lengths of the old repeated runs.

## Where the time went

Every sample used to run two of its transients twice. Band 7's main run ended 21 coarse periods after time zero, but its 20th rise came 21.0 to 21.8 periods after time zero in the samples tried, since the ring needs a few periods to start. Band 0's run was 24 times 2.5 band-7 periods plus 1.1 ns long, a bound that the scaled ring no longer meets, because band 0 now runs at 3.5 to 4.0 band-7 periods. Both runs therefore missed their last rise in every sample tried and were repeated at 1.5 times their length. A hand run of sample 1 at tt, under `/usr/bin/time`, was split as follows (analysis times of `rusage`).

| run | simulated | analysis time |
|---|---|---|
| band 7, coarse | 8 ns | 3.3 s |
| band 7, main, 20th rise missed | 20.0 ns | 9.6 s |
| band 7, main, repeated | 30.0 ns | 11.5 s |
| band 0, 24th rise missed | 83.6 ns | 17.9 s |
| band 0, repeated | 125.4 ns | 27.6 s |
| loading the netlist and the kit, five times | | 3.9 s |
| CPU time, user and system | | 73.8 s |

The device models take nearly all of a transient (41.4 s of the 46.6 s of a 200 ns band-0 run are matrix load time). The operating point by source stepping takes about 0.5 s a run, so its method was left alone.

## Time steps and averaged cycles

The maximum steps and the averaged cycles are unchanged, because a change of either moves the figures by about the 0.05 point that is allowed, or more. The duty depends on the time points at that level. A coarse run that was paused at 4 ns, before its 5th rise, moved that rise by 0.7 ps, the band-7 step by 0.04 %, and the band-7 duty by 0.04 point. A main run at 24 ps in place of 23.85 ps moved it by 0.06 point.

Both bands still drift after their windows. The table gives the mean duty of ten cycles from the cycle shown, in 40-cycle runs of sample 1 at the deck's band-0 step and at 24 ps for band 7.

| first cycle | tt band 0 | ff_cold band 0 | tt band 7 | ff_cold band 7 |
|---|---|---|---|---|
| 6 | 51.122 % | 51.389 % | 50.245 % | 49.921 % |
| 8 | 51.240 % | 51.518 % | 50.343 % | 50.127 % |
| 10 | 51.313 % | 51.562 % | 50.342 % | 50.255 % |
| 12 | 51.332 % | 51.608 % | 50.328 % | 50.322 % |
| 14 | 51.359 % | 51.620 % | 50.306 % | 50.364 % |
| 20 | 51.369 % | 51.648 % | 50.290 % | 50.340 % |
| 30 | 51.444 % | 51.646 % | 50.290 % | 50.393 % |

An earlier band-0 window would move the figure by 0.01 to 0.12 point, and band 7 at ff_cold moves 0.11 point between windows from cycles 10 and 14, so neither count has a margin to give. Band 0 at tt moves another 0.085 point over the 16 cycles after its window, so starting the bias lines nearer their running values would move the figure as well. Since the run lengths follow the rises and not a settling time, a bias that settles faster needs no change here.

## Figures

The before columns are the deck of commit 1a348c7, the after columns this deck, run by hand on the decks that signoff sim writes (corner and seed set), one thread each, at most two at a time at a load average of 3 to 7 on the 8 cores.

| sample | band 0 before | band 0 after | band 7 before | band 7 after | CPU before | CPU after |
|---|---|---|---|---|---|---|
| tt 1 | 51.359 % | 51.359 % | 50.2809 % | 50.2809 % | 73.8 s | 36.8 s |
| tt 2 | 51.8896 % | 51.8896 % | 50.6476 % | 50.6476 % | 79.9 s | 37.4 s |
| tt 3 | 50.9105 % | 50.9105 % | 49.9569 % | 49.9569 % | 80.5 s | 35.6 s |
| ff_cold 1 | 51.62 % | 51.62 % | 49.9877 % | 49.9877 % | 70.6 s | 37.6 s |
| ff_cold 2 | 52.0131 % | 52.0131 % | 50.6004 % | 50.6004 % | 74.9 s | 44.6 s |
| ss_hot 1 | 51.2934 % | 51.2934 % | 50.9417 % | 50.9417 % | 88.8 s | 39.8 s |
| ss_hot 2 | 51.9177 % | 51.9177 % | 51.498 % | 51.498 % | 90.6 s | 42.1 s |

The frequencies are unchanged to the printed digits as well. The CPU time is that of `/usr/bin/time` (user and system).

signoff sim of the duty bench at tt (20 samples, two at a time, load average 3 to 7) gave the figures of the old deck, run the same way, to every printed digit in all 20 samples. The analysis time a sample (`python3 -m measure.cpu_time`) fell from 72.8 to 87.7 s, 80.4 s on average, to 32.8 to 42.0 s, 34.8 s on average, and the bench's 20 runs took 8 minutes in place of 28. Every run paused three times and never resumed. Band 0's first pause came 2.1 to 3.6 ns after its 24th rise, and band 7's 0.77 to 0.81 ns after its 20th. At ss_hot and ff_cold it came 4.9 to 6.1 ns after it in samples 1 and 2.

A first pause that comes before the last measured edge costs a few resumes, and the figures then move a little. With band 0's old guess of 2.5 band-7 periods plus 1.1 ns, its first pause came 6 ns before its 24th rise in sample 1 at tt, and its duty moved by 0.008 point.

The CPU time a sample falls to 0.43 to 0.60 of what it was at every corner. The last CI run took about 140 s a sample at tt on a loaded machine, where the share of the 20-sample run gives about 61 s.
