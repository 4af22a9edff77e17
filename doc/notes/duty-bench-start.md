# Duty bench: the divider's start

The duty bench starts the ring from `.ic v(xring.node0)=0 v(xring.node1)={vdd}` with the bias, the pump loads and the output buffer at their operating point. The divider on tap0 has a supply of its own (vdiv, on node vdd_div), which is 0 V in the operating point and rises to VDD in the first 200 ps of each transient. The divider's high mode inputs are tied to the same node. The divider therefore powers up while the ring starts and counts from the ring's first edges. Its state matters to the duty figure only through its load on tap0.

## Cause

Mismatch sample 8 found no operating point at ff_cold in two CI runs, and at tt as well in a run from a clean clone. Direct iteration and source stepping failed (the deck skips gmin stepping), and ngspice fell back to its transient operating point, which integrates the whole circuit from zero with the ring running and did not end within the bench's 30 minutes. Both failures were reproduced by hand on the decks that signoff sim writes for seed 8.

The operating point of the first run (band 7, 0.7·VDD) of sample 8 at ff_cold was then tried with parts of the circuit changed:

| circuit | operating point |
|---|---|
| as before, .ic on node0 and node1 | source stepping failed, transient operating point still running after 7 minutes |
| without the .ic | source stepping failed, transient operating point still running after 5 minutes |
| without the .ic, gmin stepping allowed | dynamic and true gmin stepping and source stepping failed |
| bias and pump loads alone | source stepping, 0.5 s |
| without the divider, without the .ic | source stepping, 1.3 s |
| without the divider, with the .ic | source stepping, 1.4 s |
| with the .ic, divider supply at 0 V | source stepping, 1.9 s |

The last row keeps every device and so the same mismatch draw as the first. The bias and the ring's balance point are not the cause. The cause is the divider. While the clock rests, the TSPC stages of div_tspc and div23 hold nodes that no device drives (qb and mb with the clock low, xq and yq with it high), so their solution rests on leakage, and the mismatch of the divider's devices decides whether source stepping gets through. A start without the .ic leaves the divider in the operating point and cannot cure it, which agrees with the second row.

The .ic is kept. It agrees with an operating point (stage 0 holds node1 high from node0 low, and only stage 4 is overridden), and it starts every sample from the same ring phase.

## Figures

signoff sim of the duty bench at commit 193a424 ran all 20 samples at tt, ff_cold and ss_hot, and every sample printed both figures. The figures before are those of the parent commit 2568e41, from signoff sim at ff_cold and at tt from hand runs of the decks that signoff sim writes, with the corner and seed set. Such hand runs gave signoff sim's figures to every digit at ff_cold (samples 1 and 2). Sample 8 printed none before.

| sample | tt band 0 before | after | tt band 7 before | after | ff_cold band 0 before | after | ff_cold band 7 before | after |
|---|---|---|---|---|---|---|---|---|
| 1 | 51.26 % | 51.26 % | 50.72 % | 50.67 % | 51.44 % | 51.42 % | 50.38 % | 50.36 % |
| 2 | 50.55 % | 50.56 % | 50.08 % | 50.08 % | 50.60 % | 50.53 % | 49.71 % | 49.69 % |
| 3 | 51.15 % | 51.17 % | 50.84 % | 50.89 % | 51.25 % | 51.38 % | 50.60 % | 50.61 % |
| 4 | 50.90 % | 50.91 % | 50.63 % | 50.61 % | 51.09 % | 50.99 % | 50.13 % | 50.12 % |
| 5 | 51.35 % | 51.36 % | 50.58 % | 50.59 % | 51.56 % | 51.61 % | 50.24 % | 50.18 % |
| 6 | 50.39 % | 50.38 % | 50.28 % | 50.17 % | 50.66 % | 50.59 % | 50.08 % | 50.08 % |
| 7 | 50.78 % | 50.80 % | 50.19 % | 50.22 % | 50.93 % | 50.94 % | 49.85 % | 49.85 % |
| 8 | none | 50.82 % | none | 50.78 % | none | 50.69 % | none | 50.18 % |
| 9 | 51.33 % | 51.34 % | 51.05 % | 51.04 % | 51.59 % | 51.60 % | 50.80 % | 50.79 % |
| 10 | 51.05 % | 51.04 % | 51.17 % | 51.17 % | 51.26 % | 51.32 % | 50.93 % | 50.90 % |
| 11 | 51.57 % | 51.61 % | 51.47 % | 51.46 % | 51.67 % | 51.66 % | 51.18 % | 51.20 % |
| 12 | 51.25 % | 51.28 % | 51.04 % | 51.05 % | 51.43 % | 51.53 % | 50.82 % | 50.81 % |
| 13 | 50.78 % | 50.73 % | 50.71 % | 50.69 % | 50.99 % | 50.98 % | 50.36 % | 50.41 % |
| 14 | 50.32 % | 50.34 % | 50.64 % | 50.68 % | 50.27 % | 50.33 % | 50.16 % | 50.16 % |
| 15 | 50.16 % | 50.19 % | 49.56 % | 49.52 % | 50.18 % | 50.21 % | 49.00 % | 49.09 % |
| 16 | 51.56 % | 51.53 % | 50.78 % | 50.82 % | 51.85 % | 51.77 % | 50.43 % | 50.45 % |
| 17 | 50.84 % | 50.88 % | 50.60 % | 50.59 % | 51.03 % | 51.06 % | 50.26 % | 50.31 % |
| 18 | 51.02 % | 51.03 % | 50.51 % | 50.51 % | 51.20 % | 51.22 % | 50.07 % | 50.03 % |
| 19 | 51.69 % | 51.73 % | 51.54 % | 51.54 % | 51.73 % | 51.66 % | 51.28 % | 51.24 % |
| 20 | 51.85 % | 51.85 % | 50.78 % | 50.77 % | 52.13 % | 52.16 % | 50.56 % | 50.55 % |

Over the 19 samples that worked before, the mean change is below 0.011 point in each of the four columns, and the largest single change is 0.13 point (ff_cold sample 3, band 0). The frequencies moved by at most 0.03 %. The changes are of the size of the bench's own scatter. A copy of the ramp source on a 1 Mohm load, with the divider powered as before, adds only the ramp's breakpoints, and it moved the same figures by up to 0.08 point (samples 1 to 4, 12 and 16 at ff_cold, 1 and 2 at tt). The divider also comes up in another phase, so its load on tap0 falls on other cycles of the ten that are averaged (at ff_cold sample 3 its fb edges came about two ring cycles apart from those of the previous start).

At ss_hot the 20 samples gave 50.41 to 52.15 % at band 0 and 50.52 to 52.64 % at band 7.

With the divider out of it, the operating point no longer depends on the path to it. Each of the four operating points of samples 1 and 3 at ff_cold and sample 1 at tt was found by dynamic gmin stepping as well when that was allowed, where gmin stepping had failed in the coarse runs before (doc note ring-bench-runtime). The figures then moved by up to 0.06 point, within the same scatter. The deck keeps source stepping alone, which is the cheaper path.

## CPU time

Nine samples were run by hand on the decks before and after, in pairs under the same load (one thread each, at a load average of 2 to 5 on 8 cores).

| sample | before | after |
|---|---|---|
| tt 1 | 41.2 s | 43.5 s |
| tt 2 | 48.0 s | 44.9 s |
| tt 3 | 53.3 s | 43.7 s |
| tt 4 | 42.7 s | 44.4 s |
| tt 9 | 44.5 s | 43.3 s |
| ff_cold 1 | 45.1 s | 40.8 s |
| ff_cold 2 | 43.5 s | 47.9 s |
| ff_cold 5 | 49.2 s | 54.9 s |
| ff_cold 10 | 53.5 s | 50.9 s |
| mean | 46.8 s | 46.0 s |

The start costs no measurable time. Sample 8 now takes 42.9 s at tt and 45.5 s at ff_cold, instead of the bench's 30-minute time-out.
