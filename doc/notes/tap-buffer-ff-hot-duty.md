# Tap buffer: output duty at ff, 1.26 V and 125 °C

## Fault

With fast transistors at 1.26 V and 125 °C (bcs passives) clk_out was high for 58.13 to 78.28 % of the
period, and tap2 for 21.84 to 42.06 % (signoff sim of the duty bench, row duty_ff_hot, 20 mismatch samples,
commit 8d97b03). Hand runs of the duty bench's circuit without mismatch gave:

| band, vctrl | frequency | ring node | node2 at VDD/2 | tap2 | clk_out |
|---|---|---|---|---|---|
| 0, 0.3·VDD | 507 MHz | 0.441 to 0.780 V | 47.0 % | 24.5 % | 75.5 % |
| 7, 0.481·VDD | 1361 MHz | 0.298 to 0.950 V | 50.3 % | 38.5 % | 61.5 % |

## Cause

The former input cell (7.15u/0.13u over 1.6u/0.2u) sliced the ring node at a fixed threshold near 0.68 V at
ff. At ff_cold the node swings from about 0.30 to 0.99 V, centred near 0.65 V, so that threshold gave 50 %.
At 125 °C the starving legs leave saturation near 0.43 and 0.82 V, the node's swing halves and its centre
falls to about 0.62 V, so the cell switched near the top of the swing. No static threshold can follow a swing
that moves this way over process, supply and temperature.

## Fix

The input cell now slices the node at its mean. A 4.5 by 4.5 µm MIM (C1) couples the node onto the cell's
gate, and a 0.5 by 12.6 µm rhigh resistor (R1) from the cell's output back to its gate holds the gate at the
cell's own threshold. The driver has the cell's P over N and lengths (12u/0.13u over 6.1u/0.2u), so it slices the
cell's output at the same threshold even where that output does not reach the rails, as at ff and 125 °C. The
output buffer's first NMOS (and tap_dummy_out's copy) went from 4.1u to 3u, which centres the buffer's share
on the new tap edges.

R1 against C1 loads the node more at band 0 than at band 7, so the range margins hold: band 0 at 0.3·VDD runs
at 374.20 MHz at ff_cold and band 7 at 0.7·VDD at 765.82 MHz at ss_hot (signoff sim of the vco bench on the
drawn ring of f92ccdf, extracted), against 378.8 and 751.5 MHz before. On the drawing, a 4 µm MIM with
18 µm of rhigh gave 383.15 MHz at ff_cold and a 5.2 µm MIM with 18 µm gave 380.69 MHz, both above the 380 MHz
margin, because the drawn cell carries less wiring on the node than the hand runs below assumed.

## Attempts

Hand runs of the duty bench's circuit on the extracted ring of 80385fd with the tap devices rewritten, no
mismatch, band 0 at 0.3·VDD and band 7 at 0.7·VDD unless noted. Frequencies are relative to the former cell.

| tap cell | ff 125 °C tap2 | sign-off corners tap2 | ff_cold band 0 | ss_hot band 7 | kept |
|---|---|---|---|---|---|
| former cell with 30 fF and an ideal 1 MΩ feedback | 44.7 to 44.9 % (band 7 and band 0 at 0.481·VDD) | 46.7 to 48.1 % | +0.5 % | +0.1 % | no, threshold high |
| input nmos 0.7u/0.2u, 30 fF, 1 MΩ | 49.4 to 49.5 % | 50.6 to 51.0 % | -1.1 % | -1.5 % | no, range |
| smaller cell (1.1u, 0.46u), 40 fF, 1 MΩ | 48.6 % | 50.0 to 50.2 % | +0.2 % | -0.2 % | no, range margins within 0.1 % |
| feedback by a transmission gate, L = 4 µm | 43.3 % | 42.2 to 44.6 % | +1.7 % | -0.8 % | no, the gate rectifies the swing at mid |
| 5.2 µm MIM, 50 kΩ rhigh | 47.0 % (node 0.53 to 0.67 V) | 49.6 to 50.1 % | -0.6 % | +1.1 % | no, the ring's swing collapsed at ff and 125 °C |
| 4 µm MIM, 50 kΩ rhigh, input nmos 0.56u | 48.3 % | 50.3 to 50.6 % | -0.3 % | +0.8 % | no, driver offset at ff and 125 °C |
| same, driver matched to the input cell | 49.4 % | 50.0 to 50.3 % | -0.3 % | +0.8 % | yes, with the buffer change |

A weaker driver PMOS (10u and 8u) took clk_out at ff, 125 °C band 0 to 52.8 and 54.9 %, because the input
cell's output does not reach the rails there and the former driver's threshold sat below its mean.

## Duty bench start

The duty bench held node0 and node1 at the rails for its operating point. At ff, 1.26 V and 125 °C band 0
that start left the ring in a slow mode near 60 MHz, in which every node creeps to the rail once the legs
leave saturation, with the former and the new cell alike. From its operating point, where every node sits at
the stages' threshold, the ring starts within a few nanoseconds and runs at about 510 MHz, as it does after a
supply ramp, so the bench now starts there. The slow mode is listed as ring_slow_mode in signoff/pending.
