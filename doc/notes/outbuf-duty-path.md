# Duty cycle from the ring node to the output

The output duty cycle is set where the tap buffer slices the ring node, and the output buffer on tap2 adds a
smaller share. The tap buffer couples the node through a MIM onto its input cell, whose rhigh feedback holds
the gate at the cell's own threshold, so the node is sliced at its mean (doc note tap-buffer-ff-hot-duty).
The cells are sized as follows.

| cell | stage | PMOS | NMOS |
|---|---|---|---|
| tap_buf | coupling | MIM 4.5 by 4.5 µm, rhigh 0.5 by 12.6 µm | |
| tap_buf | input cell | 5.5u/0.13u, 5 fingers | 2.8u/0.2u, 5 fingers |
| tap_buf | driver | 12u/0.13u, 10 fingers | 6.1u/0.2u, 10 fingers |
| outbuf | first stage | 5u/0.13u, 5 fingers | 3u/0.13u, 5 fingers |
| outbuf | second stage | 3u/0.13u | 1.5u/0.13u |
| outbuf | last stage | 16u/0.13u, 4 fingers | 8u/0.13u, 2 fingers |

The driver has the input cell's P over N and lengths, so it slices the cell's output at the same threshold.
tap_dummy_out copies the output buffer's first two stages on the other taps, so every tap drives the same
load.

## Duty bench

The duty bench prints tap2's duty (tap2_duty_pct) beside clk_out's (duty_pct) for every sample. Band 0
runs at 0.3 VDD and band 7 at 0.7 VDD. The buffer's share is clk_out's duty less 100 minus tap2's, because
the output buffer inverts. Figures from signoff sim of the duty bench on f92ccdf, 20 mismatch samples a
corner, on the extracted ring of the drawn cells:

| corner | band | tap2 mean | tap2 sigma | buffer mean | buffer sigma | clk_out |
|---|---|---|---|---|---|---|
| tt | 0 | 49.98 % | 0.21 | -0.01 | 0.07 | 49.65 to 50.36 % |
| tt | 7 | 50.08 % | 0.13 | +0.17 | 0.27 | 49.61 to 50.56 % |
| ss_hot | 0 | 49.93 % | 0.22 | -0.08 | 0.07 | 49.66 to 50.31 % |
| ss_hot | 7 | 50.01 % | 0.12 | -0.12 | 0.28 | 49.35 to 50.39 % |
| ff_cold | 0 | 49.81 % | 0.41 | -0.04 | 0.09 | 49.24 to 50.66 % |
| ff_cold | 7 | 49.97 % | 0.14 | +0.05 | 0.29 | 49.64 to 50.65 % |

The tap cell and the output buffer each meet their share of the budget (mean within 0.3 point, sigma at most
0.5 point) at every corner and band, and clk_out holds the stretch row (48.5 to 51.5 %) at every sample. At
ff, 1.26 V and 125 °C (row duty_ff_hot) clk_out gives 49.51 to 51.59 %, and at every crossing of ss, tt and
ff with 1.14 and 1.26 V and -40 and 125 °C (5 samples each) 48.47 to 51.81 %, lowest at band 7 at ss, 1.14 V
and -40 °C and highest at band 0 at ff, 1.14 V and 125 °C.

## Earlier designs

### Fixed-threshold input cell

The former input cell (7.15u/0.13u over 1.6u/0.2u, driver 12u/0.13u over 8u/0.13u, output buffer first NMOS 4.1u) sliced the node at a fixed threshold near its equal-time point. Its duty bench gave clk_out 49.00 to 52.71 % at the sign-off corners with tap2 sigma 0.42 to 0.55 point (signoff sim on 4765d5d) and 58.13 to 78.28 % at ff, 1.26 V and 125 °C (doc note tap-buffer-ff-hot-duty).

### First ring

With the first ring the duty bench at tt (20 mismatch samples, schematic) gave 46.92 to 48.73 % at band 0 with vctrl at 0.3·VDD, so one sample missed the 47 % limit, and two of 20 missed at ff_cold (lowest 46.71 %). The offset was made between the ring node (48.33 % at VDD/2) and the tap output (51.94 %) on the slow band-0 edges.

### Input cell threshold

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

### Duty bench on the schematic

With the bias at commit 98661b9 the duty bench (ring, tap buffers, divider on tap0, output buffer on tap2 into the serializer load, mismatch) gave, for two samples at each corner:

| corner | band 0 at 0.3·VDD | band 7 at 0.7·VDD |
|---|---|---|
| tt | 50.81 and 50.90 % | 50.18 and 50.75 % |
| ss_hot | 50.65 and 51.05 % | 51.29 and 51.90 % |
| ff_cold | 51.55 and 51.62 % | 50.13 and 50.68 % |

The full run of 20 samples at each corner was not made on this bias. At ss_hot the first tries stopped their coarse runs before twelve cycles (band 0 at 246 MHz, band 7 at 774 MHz), so those runs were lengthened to 60 and 24 ns.

### First cell on the extracted ring

With the ring extracted, the tap input cell's nmos at 0.35u and the leg current 20 % lower (commit 083ae4e), the duty bench at ss_hot (signoff sim, 20 mismatch samples) gave 50.06 to 54.56 %, and 4 of its 40 figures were above 53 %: samples 13, 16 and 20 at band 7 (53.83, 53.47 and 54.56 %) and sample 20 at band 0 (54.24 %). The figures spread with a sigma of 1.05 point about a mean near 51.7 %, so centring the mean alone would leave the largest sample near 53 %. Before, on the schematic, 8 of the 20 samples missed at ss_hot (53.06 to 54.08 %).

Hand runs of two of those samples with the output buffer's first nmos widened in a copy of the netlist:

| first nmos | sample 20, band 0 | sample 20, band 7 | sample 4, band 0 | sample 4, band 7 |
|---|---|---|---|---|
| 0.5u | 54.24 % | 54.56 % | 50.51 % | 50.06 % |
| 0.6u | 53.89 % | 53.51 % | 50.18 % | 48.98 % |
| 0.7u | 53.63 % | 52.67 % | 49.92 % | 48.19 % |

The first stage moves band 7 about three times as far as band 0, so it cannot bring sample 20's band 0 inside 53 % without taking band 7 of other samples towards 47 %, and tt and ff_cold were not run with it. It was not kept. The spread comes from the mismatch of the minimum-size devices that slice the edge (the tap input cell is 1.5u/0.35u at 0.13 um), so the next attempt is a larger input cell and output buffer first stage, whose extra load on the ring node must then be paid for in the range and the tap spacing.

The run of mismatch sample 8 at ff_cold found no operating point on the extracted ring in the CI runs of 0b543ef and fcda400: the deck skips gmin stepping, source stepping failed, and ngspice's transient operating point ran until the bench's time-out, so that sample printed no figure. The deck's .ic on node0 and node1 sets against the stages that drive them, which is what left the loop's transistor runs without an operating point at ss_hot (doc note loop-transistor-start). The failure came from the divider, not from the .ic, and the bench now powers the divider only after the start (doc note duty-bench-start).
