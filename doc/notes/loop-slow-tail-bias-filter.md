# Loop: slow settling tail from the bias's cascode gate regulators

In the CI run of 358d8d5 the loop bench's release from the preset did not pass the lock test at ss_hot within
its 240 cycles. The phase error was still -50 ps at cycle 240, and over the tail vctrl drifted from 0.5034 to
0.4994 V while vn held, so the gain from vctrl to the leg lines was still changing microseconds after the
step. At tt vctrl drifted from 0.6400 to 0.6419 V the same way.

## Cause

The replicas of the unit legs hold their drains rn and rp at the VDD/12 and 11·VDD/12 taps through the
cascodes M37, M48 and M39. Their gates cn and cp came from two regulators through about 6 Mohm of rhigh onto
2 pF, a filter inside each regulator's loop. The cascode gate must move with the line current, because the
cascode's gate-source voltage does: over the window cn moves by 36.0 mV while vn moves by 36.5 mV (dc sweep
at ss_hot). After a step of vctrl the gate held still, rn and rp moved by several mV, and the replicas, whose
drains sit at 0.1 V in weak inversion, copied a different current until the regulators pulled the gates back
through their filters, over about 1.5 µs. A run of the bias alone showed it (table below). The fixed part's
tap filter (tapf), the forcing amplifier output gx and the nodes x and xf did not move after the step, and the
whole tail sat on cn, cp, rn and rp.

Speeding up the regulators is no remedy. With the filters removed the tail was gone, but the regulators' own
noise reached rn and rp, and the line noise rose from 36 to 62 and 70 nV/√Hz at 0.5 and 0.7·VDD at ss_hot
(limit 40). Their noise is thermal, and devices of eight times the area gave the same figure. A static
cascode bias from a replica at a fixed current left no tail either, but rn then moved by about 30 mV over the
window, and leg_linearity reached 2.45 % at ss, 125 °C and 1.14 V, and leg_match 4.6 % (bias dc bench on a
patched netlist).

## Fix

The cascode gates now follow the lines by construction, and the regulators only trim a fixed drop.

| node | made by | trim |
|---|---|---|
| cn | M25's fixed current through R14 (h to cn) and R15 (cn to vn), so cn sits a fixed drop above vn | shunt M82 from h to vn, its gate gsh filtered from the rn regulator through R10 onto C5, which is tied to h |
| cp | M81, a PMOS follower in its own well, fed by M80 (an eighth of M25) into R16 | its gate ge filtered from the rp regulator through R11 onto C6, which is tied to vp |

M25's current still ends in the vn line, so the fixed part of the leg current is unchanged. M82 and M81 sit in
wells tied to their sources, so the moving lines do not change their currents through the body effect. An
NMOS follower (M83, M85) shifts each regulator's output down to the trimmed gate, so the regulators' output
stages sit near their mirrors' inputs as before. Driven directly onto gsh and ge near 0.1 V, their offsets
put rn 16 mV off its tap at ss and -40 °C. During the start-up bypass the rp loop rang at about 16 MHz
(hand run at ss_hot), and the bias bench gave 1155 ns for the PMOS leg at ff_cold. The ge bypass now passes
through R17 (about 100 kohm), and M85 and its sink M86 run at about 40 µA, so the loop settles within the bypass.

## Figures

The transient is the bias alone with the loop bench's gate load (five ring stages held still and the ring's
decoupling), bias_en high from t = 0, and vctrl stepped at 1 µs with a 20 ns edge between 0.5·VDD and the lock
point (0.50 V at ss_hot, 0.64 V at tt), in both directions. The table gives the deviation of vn and vp from
their settled values after the edge, each divided by its own small-signal gain from vctrl.

| corner, step | before, 0.5 µs (vn, vp) | before, 2 µs | after, 0.5 µs | after, 2 µs |
|---|---|---|---|---|
| ss_hot, 0.57 to 0.50 V | -13.5, -5.7 mV | -6.3, -0.7 mV | 0.00, -0.24 mV | 0.00, -0.01 mV |
| ss_hot, 0.50 to 0.57 V | +15.4, +6.8 mV | +5.2, +0.7 mV | 0.00, +0.26 mV | 0.00, +0.01 mV |
| tt, 0.60 to 0.64 V | +5.2, +1.8 mV | +1.4, +0.1 mV | +0.11, +0.08 mV | +0.03, 0.00 mV |
| tt, 0.64 to 0.60 V | -4.9, -1.6 mV | -1.5, -0.1 mV | -0.11, -0.08 mV | -0.03, 0.00 mV |

Bias rows after the fix (`signoff sim signoff/txpll.toml bias --corner C` and `... bias_dc --corner C`):

| row | tt | ss_hot | ff_cold |
|---|---|---|---|
| bias_noise, nV/√Hz | 23.3 to 25.3 | 28.5 to 31.0 | 19.8 to 21.7 |
| vctrl_bandwidth (vn, vp), MHz | 128.4, 59.2 | 75.6, 38.5 | 189.7, 137.0 |
| bias_start, ns | 141 to 261 | 154 to 358 | 109 to 185 |
| leg_match, % | -1.47 to -0.20 | -3.64 to -1.35 | -0.41 to +0.51 |
| leg_linearity, % | 0.41 to 0.68 | 0.38 to 0.73 | 0.43 to 0.73 |

The match and linearity ranges include -40 and 125 °C at 1.14 V. Before the fix the same benches gave 28.3, 36.3 and
23.6 nV/√Hz at 0.5·VDD and 179 to 198, 240 to 278 and 128 to 152 ns of start-up. With RD12 shorted (fault
vti_degeneration_shorted) the lines give 58 to 78 nV/√Hz at tt (hand run with the loop bench's gate load), so
the fault still fails bias_noise. The bias draws 3.42 mW at tt (bias dc
bench), against 3.34 mW before, for M80's branch and the two followers. The unit leg at VDD/2 moved by up to
0.9 %, and the taps bench takes the new currents. The loop bench has not been run on the new bias.
