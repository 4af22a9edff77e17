# Bias: forcing amplifier for the degenerated V-to-I

The forcing amplifier compares x with vctrl and drives gx, the gate of the 14 degenerated units of M12 and of their copy M13. It is one nmos pair (M8, M9) with a tail of 16 times the reference current (166 µA at tt), whose drain currents are mirrored into gx by M10 and M11 from the x side and by M43, M44, M45 and M46 from the vctrl side. C1 (5.4 pF) on gx sets the crossover.

## Output swing

The first version kept the five-transistor amplifier of the first bias with a tail 16 times larger. Degeneration lowers gx by V_deg, so at 0.7·VDD gx had to reach 0.50 V at tt and ss_hot while the pair's common source sat at 0.46 to 0.51 V. The vctrl-side input device went into triode, and x sat 40 to 48 mV below vctrl at the top of the window (operating point at tt, ss_hot and ff_cold). Wider, shorter M12 units raise gx by only about 45 mV per doubling of the width. With the mirrored output the pair's drains sit at the mirror diodes (0.61 to 0.77 V) whatever gx does, and gx runs from 0.76 V down to 0.52 V over the window. x now follows vctrl within 3 mV at every corner (operating points of the drawn schematic at 0.3, 0.5 and 0.7·VDD).

## Crossover and phase margin

The second pole of the loop is x itself: R2 of about 1 kohm with about 1.3 pF of M12's drains, the pair's gate and R2, about 130 MHz at ff_cold. With no capacitor on gx the loop crossed at 124 MHz with 31° at tt and 174 MHz with 22° at ff_cold. Narrower mirror devices (32u/0.5u) move the mirror pole up, and C1 brings the crossover down to 72 MHz at tt. No capacitive current may be drawn from x, because M13 copies whatever M12 carries.

The bench takes the loop gain from the closed loop: the pair compares x with vctrl directly, so x/vctrl is T/(1 + T) and T follows without opening the loop. On the same circuit a loop opened at M8's gate by a large inductor and driven through a large capacitor gave a crossover 3 % higher and a margin 1.5° higher, because the open loop also takes M8's gate capacitance off x.

| corner | crossover | phase margin | vctrl to vn / vp |
|---|---|---|---|
| tt | 71.6 MHz | 53.5° | 133.9 / 70.3 MHz |
| ss_hot | 44.4 MHz | 61.4° | 80.3 / 39.5 MHz |
| ff_cold | 107.6 MHz | 45.0° | 195.4 / 153.8 MHz |

Figures from `signoff sim signoff/txpll.toml bias --corner C` (commit 9f1b0b7). The crossover spreads by 2.4 times over the corners because the pair runs in weak inversion from a resistor-defined tail, and the margin is set at ff_cold.
