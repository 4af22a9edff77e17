# Taps bench

The taps bench (benches/taps.sp) runs the ring level alone, with the divider input on tap0 and the output buffer input on tap2 as in the vco bench, at band 0 and band 7. The bias cell is not simulated. Each leg line comes from a unit-leg replica (8u/0.5u NMOS, 24u/0.5u PMOS) fed with the unit-leg current that the bias dc bench gives at vctrl = VDD/2 at the corner, and an ideal amplifier holds the replica's drain 0.1 V from its rail, where the bias holds its own replicas and the ring holds sn and sp. The lines are therefore stiff.

| corner | NMOS unit leg | PMOS unit leg |
|---|---|---|
| tt | 11.41 uA | 11.43 uA |
| ss_hot | 9.01 uA | 8.99 uA |
| ff_cold | 14.32 uA | 14.38 uA |

The deck picks the row by the corner's supply. In a hand run at tt, band 7, the ring ran at 956.8 ps with the bias cell on its lines and at 963.2 ps with the bench's lines, with vn at 0.3243 and 0.3244 V and vp at 0.7814 and 0.7813 V.

## Measurement

The ten tap edges of a cycle are taken in ring order from a tap0 rise: tap0 rising, tap1 falling, tap2 rising and so on to the next tap0 rise. For each tap the interval from its rising edge to the next tap's falling edge is averaged over four cycles (25 to 28 at band 0, 11 to 14 at band 7), and the bench prints its departure from a tenth of the period as a share of the period, five figures for each band, together with the band's period. A cycle whose edges are not all found, or whose chain does not close on the next tap0 rise within a twentieth of the period, voids the spacing figures of the whole run.

In a ring of identical stages the five figures are equal, and the signed departure is also the offset of each tap's duty cycle from 50 %, because a tap is high for three rising-to-falling intervals and two falling-to-rising ones.

Each run ends 1.5 bounds on the period after its last measured cycle, the bound being 7 ns at band 0 and 3.5 ns at band 7 (0.45 of the speed that the vco bench gave at ss_hot with wire estimates), so that the extracted ring still reaches its last rise. The step is 20 ps at band 0 and 8 ps at band 7.

## Settling

Band 7 settles within 0.002 point by the 5th cycle at tt and ss_hot, so its run is averaged from cycle 11. At band 0 an uneven spacing left by the start decays slowly. At tt the five pairs spread over 0.46 point at cycle 8 and 0.02 point from cycle 24 on. At ff_cold the spread was still 0.065 point at cycle 25 and 0.043 at cycle 61, a pattern that moves slowly from pair to pair, and a start with the five ring nodes on a uniform sine pattern did not reduce it. In a run of 125 cycles at a 10 ps step the five pairs came within 0.013 point of each other only from cycle 80, at -0.92 %. Waiting that long would take 85 bounds of 7 ns, so the bench keeps its 24 cycles, and at ff_cold band 0 it reads the largest pair up to about 0.04 point above the mean of the five.

The 20 ps step at band 0 reads about 0.013 point high at tt and 0.02 point high at ff_cold against 5 and 10 ps runs. Both residual errors therefore make the reading higher, and at ff_cold band 0 the bench's 0.985 % stands against a settled -0.92 %.

The figures above come from hand runs of the bench's netlist with one cycle printed at a time, on the schematic.

## Results

signoff sim of the taps bench on the schematic (a configuration of kind analog with the locked signoff/ring.limits.toml, ring from spice/ring.spice with no layout):

| corner | band 0 period | band 0 spacing error | band 7 period | band 7 spacing error | wall time | CPU time | load average |
|---|---|---|---|---|---|---|---|
| tt | 2030.2 ps | 0.547 to 0.550 % | 963.2 ps | 0.059 to 0.060 % | 130 s | 129 s | 2.3 to 2.5 |
| ss_hot | 2497.2 ps | 0.843 to 0.845 % | 1240.3 ps | 1.169 % | 129 s | 128 s | 2.5 to 3.2 |
| ff_cold | 1569.5 ps | 0.923 to 0.985 % | 682.8 ps | 0.329 to 0.331 % | 125 s | 125 s | 2.4 to 3.2 |

Averaging band 7 from cycle 11 in place of cycle 25 moved its figures by at most 0.002 point at every corner and cut the CPU time from 175, 162 and 181 s (tt, ss_hot, ff_cold, same command, load average 1.9 to 3.8).

Band 7 at ss_hot misses the 1 % of the tap_spacing row. Every departure is negative, so the interval from a tap's rise to the next tap's fall is the short one, and each tap's duty cycle sits below 50 % by the same amount.

## Cause and mending

The tap buffer's input cell (1.5u/0.3u) switches near 0.55 VDD to centre the output duty cycle (doc note outbuf-duty-path). A rising ring node reaches it late and a falling one early, and its weak NMOS makes the tap's rising edge slow, so every rising-to-falling tap interval is shortened (doc note ring-edge-balance).

Hand runs of the bench's netlist with the tap buffer changed in a copy of the netlist (the cells are unchanged) gave these signed departures, the largest of the five pairs at band 0:

| tap_buf change | band 7, ss_hot | band 7, tt | band 0, tt | band 0, ff_cold |
|---|---|---|---|---|
| none | -1.169 % | -0.060 % | -0.55 % | -0.98 % |
| input NMOS 0.3u to 0.6u | +4.39 % | not run | not run | not run |
| second-stage PMOS 2.4u to 3.2u | -0.49 % | +0.74 % | -0.02 % | -0.45 % |
| second-stage PMOS 2.4u to 4.8u | +0.52 % | not run | not run | not run |

The input cell's threshold moves the taps far more than is needed. The second stage's PMOS at 3.2u moves every figure by +0.54 to +0.8 point and keeps all four within 1 %, and a PMOS near 3.0u would centre them best. Band 0 at ss_hot and band 7 at ff_cold were not run with the change. Because the output buffer inverts, the same change lowers the duty cycle at clk_out by about as much, which is the direction that the duty misses at ss_hot need, but the duty bench has not been run with it.

## On the extracted ring

With the drawn ring extracted (signoff sim of the taps bench in signoff/ring.toml, nmos starve devices in 4 um fingers, input NMOS 0.3u) the departures grew to 1.30 to 1.44 % at band 0 and 0.85 to 1.10 % at band 7 at tt, 1.74 to 1.89 % and 2.08 to 2.35 % at ss_hot, and 1.50 to 1.64 % and 0.26 to 0.52 % at ff_cold, every one negative. The drawn ring's wiring loads its nodes by 22 fF each, which slows the ring's edges at the input cell.

Hand runs of the bench's netlist with the tap buffer's devices changed in a copy of the extracted netlist gave the largest of the five pairs in each case (signed where the sign is known from the trend):

| input NMOS | second-stage PMOS | tt band 0 | tt band 7 | ss_hot band 0 | ss_hot band 7 | ff_cold band 0 | ff_cold band 7 |
|---|---|---|---|---|---|---|---|
| 0.3u | 2.4u | -1.44 | -1.10 | -1.89 | -2.35 | -1.64 | -0.52 |
| 0.3u | 3.2u | not run | not run | -1.47 | -1.69 | not run | not run |
| 0.3u | 4.0u | not run | not run | -1.16 | -1.21 | not run | not run |
| 0.34u | 2.4u | not run | not run | not run | not run | -1.09 | +0.70 |
| 0.35u | 2.4u | -0.66 | +0.38 | -0.94 | -0.89 | -0.95 | +0.93 |
| 0.36u | 2.4u | -0.53 | +0.60 | -0.77 | +0.63 | -0.82 | +1.15 |
| 0.38u | 2.4u | -0.25 | +1.03 | -0.44 | +0.12 | -0.56 | +1.58 |
| 0.4u | 2.4u | +0.14 | +1.43 | +0.13 | +0.58 | -0.31 | +1.99 |

The input NMOS moves band 7 about twice as far as band 0, so band 7 crosses zero first, and at ff_cold the two bands end up about 2 points apart. 0.35u is the one width that holds all six within 1 %, so tap_buf's input NMOS is now 0.35u. The margin is small at ff_cold band 0 and band 7 and at ss_hot band 0 (0.94 to 0.95 %), and the bench reads ff_cold band 0 a few hundredths of a point high (see Settling).
