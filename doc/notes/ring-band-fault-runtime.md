# Vco bench under a band fault: run time

Under the planted fault band_legs_swapped the vco bench took 493 to 607 s a corner in CI, against 186 to 198 s without it. The bench takes each band's step from the low point of the band below, and ends the run of a band's low point 13.5 periods of that point. With the fault, band codes 1 and 4 enable the wrong slice, so bands 2, 4 and 6 are slower than the band below (401, 348 and 456 MHz after 507, 617 and 564 MHz at tt). Each of them missed its 13th rise, ran again for 42 periods of the faster band's period at that band's fine step (2108 points in place of about 700), and kept the fine step for its middle and top points. At tt the faulted run had 22297 time points against 15280. The rest of the difference in CI came from the load of the fault phase, since the faulted run took 339 s of CPU time against 247 s for the normal one when both ran by hand at a load average of about 8.

A band whose first run misses its 13th rise is now run again so that it ends 10 periods after its 5th rise, with its period taken from its rises 3 to 5. Its step comes from the nearest slower band measured so far, as it does for a band in order, or from that period if no band measured so far is slower. Only a run without those rises still falls back to 42 periods, and no run is repeated at a length it already had. A band in code order never takes this path (no repeated run at tt, ss_hot or ff_cold in CI), so every figure of the normal bench is unchanged.

signoff sim of the vco bench at tt on the schematic, with the fault applied to a copy of the project and `make cells`:

| run | time points | CPU s | wall s | load average |
|---|---|---|---|---|
| normal, previous deck | 15280 | 247 | 249 | about 8 |
| normal, present deck | 14959 | 278 | 394 | 11 to 15 |
| faulted, previous deck | 22297 | 339 | 343 | about 8 |
| faulted, present deck | 15279 | 263 | 296 | about 10 |

The normal run lost 321 points to the shorter unstarved run, and its 100 figures agree with the previous deck to every printed digit, at ss_hot as well (15255 points in place of 15348). The faulted run still misses band_overlap, now at -152.31 % in place of -147.11 % (at least 30). Its figures for the slow bands and the bands after them moved by up to 1 % (band 4 at the top of the window from 576.78 to 571.20 MHz), because those bands now run at fewer steps a cycle, like band 0 at the top of the window in the normal bench. The faulted run is 2 % longer in points than the normal one, which is the three short first runs of the slow bands (683 points each) less what the coarser steps saved.

At ff_cold the faulted run had 15066 time points and took 268 s of CPU time at a load average of about 7, against 15584 points for the normal run in CI (about 540 fewer with the present unstarved run), and band_overlap missed at -192.75 % (-187.72 % in CI).
