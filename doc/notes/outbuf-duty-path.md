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
