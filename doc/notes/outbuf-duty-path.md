# Duty cycle from the ring node to the output

The output duty cycle is set mostly where the tap buffer's input cell slices the ring node. The starved ring node does not swing symmetrically about VDD/2, so its duty measured at VDD/2 is 52 to 54 %, high for longer. The input cell's threshold is therefore placed where the node's high and low times are equal, near 0.55 VDD, with a P over N ratio of 5 (1.5u/0.3u at minimum length). The driver and the three inverters of the output buffer then add less than a point.

## First ring

With the first ring the duty bench at tt (20 mismatch samples, schematic) gave 46.92 to 48.73 % at band 0 with vctrl at 0.3·VDD, so one sample missed the 47 % limit, and two of 20 missed at ff_cold (lowest 46.71 %). The offset was made between the ring node (48.33 % at VDD/2) and the tap output (51.94 %) on the slow band-0 edges.

## Input cell threshold

Hand runs of the slice ring with ideal unit currents, tap buffers, tap loads and the output buffer into the serializer load, measured at VDD/2 over cycles 20 to 28:

| input cell (P/N) | corner | band, unit current | ring node | tap2 | clk_out |
|---|---|---|---|---|---|
| 1.1u/0.4u | tt | 0, 12 uA | 53.0 % | 53.3 % | 46.4 % |
| 1.1u/0.4u | tt | 7, 18 uA | 51.8 % | 54.2 % | 45.7 % |
| 1.1u/0.4u | ff_cold | 0, 12 uA | 54.0 % | 53.0 % | 47.2 % |
| 1.8u/0.4u | tt | 0, 12 uA | 53.0 % | 50.9 % | 49.2 % |
| 2.6u/0.4u | tt | 0, 12 uA | 52.9 % | 49.1 % | 50.8 % |
| 1.5u/0.3u | tt | 0, 12 uA | 53.0 % | 50.6 % | 49.1 % |
| 1.5u/0.3u | tt | 7, 18 uA | 51.8 % | 49.8 % | 50.5 % |
| 1.5u/0.3u | ff_cold | 0, 12 uA | 53.9 % | 50.3 % | 50.3 % |
| 1.5u/0.3u | ff_cold | 7, 18 uA | 52.9 % | 50.2 % | 49.8 % |

A wider input cell loads the ring node and costs about 4 % of frequency for each step above, so the ratio was reached with a narrower NMOS instead. The runs are hand decks in build/explore, not benches of the project. The duty bench with the bias and mismatch gives the figures that count.

## Duty bench

With the bias at commit 98661b9 the duty bench (ring, tap buffers, divider on tap0, output buffer on tap2 into the serializer load, mismatch) gave, for two samples at each corner:

| corner | band 0 at 0.3·VDD | band 7 at 0.7·VDD |
|---|---|---|
| tt | 50.81 and 50.90 % | 50.18 and 50.75 % |
| ss_hot | 50.65 and 51.05 % | 51.29 and 51.90 % |
| ff_cold | 51.55 and 51.62 % | 50.13 and 50.68 % |

The full run of 20 samples at each corner was not made on this bias. At ss_hot the first tries stopped their coarse runs before twelve cycles (band 0 at 246 MHz, band 7 at 774 MHz), so those runs were lengthened to 60 and 24 ns.

## On the extracted ring

With the ring extracted, the tap input cell's nmos at 0.35u and the leg current 20 % lower (commit 083ae4e), the duty bench at ss_hot (signoff sim, 20 mismatch samples) gave 50.06 to 54.56 %, and 4 of its 40 figures were above 53 %: samples 13, 16 and 20 at band 7 (53.83, 53.47 and 54.56 %) and sample 20 at band 0 (54.24 %). The figures spread with a sigma of 1.05 point about a mean near 51.7 %, so centring the mean alone would leave the largest sample near 53 %. Before, on the schematic, 8 of the 20 samples missed at ss_hot (53.06 to 54.08 %).

Hand runs of two of those samples with the output buffer's first nmos widened in a copy of the netlist:

| first nmos | sample 20, band 0 | sample 20, band 7 | sample 4, band 0 | sample 4, band 7 |
|---|---|---|---|---|
| 0.5u | 54.24 % | 54.56 % | 50.51 % | 50.06 % |
| 0.6u | 53.89 % | 53.51 % | 50.18 % | 48.98 % |
| 0.7u | 53.63 % | 52.67 % | 49.92 % | 48.19 % |

The first stage moves band 7 about three times as far as band 0, so it cannot bring sample 20's band 0 inside 53 % without taking band 7 of other samples towards 47 %, and tt and ff_cold were not run with it. It was not kept. The spread comes from the mismatch of the minimum-size devices that slice the edge (the tap input cell is 1.5u/0.35u at 0.13 um), so the next attempt is a larger input cell and output buffer first stage, whose extra load on the ring node must then be paid for in the range and the tap spacing.

The run of mismatch sample 8 at ff_cold found no operating point on the extracted ring in the CI runs of 0b543ef and fcda400: the deck skips gmin stepping, source stepping failed, and ngspice's transient operating point ran until the bench's time-out, so that sample printed no figure. The deck's .ic on node0 and node1 sets against the stages that drive them, which is what left the loop's transistor runs without an operating point at ss_hot (doc note loop-transistor-start). The failure came from the divider, not from the .ic, and the bench now powers the divider only after the start (doc note duty-bench-start).
