# Bias: control bandwidth to vn and vp

A step of vctrl reaches the legs through the forcing loop (M12 and R2), the copy M13 into vm, the vp feeders and line, and the vn feeders and line. The vctrl bandwidth is the -3 dB frequency from vctrl to vn and to vp, with the ring and the real pump as the gate load, in the bias bench.

In the first bias the vp replica was fed from vn, so a change of vctrl reached vp only after the vn pole and then the vp pole, and the bias bench at tt gave 73 MHz to vn but only 32 MHz to vp. A second copy of the vctrl current then fed its own diode for vp, which gave 82 MHz to vn and 67 MHz to vp at tt, 54 MHz to vp at ss_hot and 79 MHz at ff_cold.

The bias for the new ring feeds vp from vm and vn from vp, each through 21-unit lines whose poles lie near or above 100 MHz, and the forcing loop sets the bandwidth. Two designs of that loop failed first (hand runs on the earlier 4u/0.5u unit).

| attempt | result (hand runs, bias with the ring's gate load) |
|---|---|
| R2 = R_s/3, 0.15 pF on the amplifier output | the loop oscillated at about 110 MHz (x swung 0.33 to 0.92 V), because R2 (43 kohm) and the capacitance at x put a second pole near 30 MHz |
| the same with a Miller capacitor and zero resistor across M12 | stable, but M13 copies the capacitor's current as well, which put a zero near 7 MHz into the vm current and 20 dB of peaking from vctrl to vn |
| R2 of about 15 kohm (M12 carrying about 55 µA at the top of the window), a dominant pole on the amplifier output | 44 to 106 MHz over the corners, peaking at most 2.2 dB; on the final 8u/0.5u unit 38 to 98 MHz, peaking at most 1.8 dB |

The rule that follows is that no capacitive current may be drawn from x beyond its own parasitics, since M13 copies whatever M12 carries, and the x pole (R2 with its capacitance) must sit well above the loop's crossover.

With R_s raised to about 70 kohm per unit (R2 of 23.85 kohm, M12 carrying at most about 45 µA) and 21-unit lines, the bias bench (`signoff sim signoff/txpll.toml bias --corner C`) gives the following.

| corner | vctrl to vn / vp | line noise at 10 kHz / 100 kHz / 1 MHz, vn then vp |
|---|---|---|
| tt | 68 / 73 MHz | 74 / 26 / 13.0 and 66 / 23 / 12.7 nV/rtHz |
| ss_hot | 42 / 46 MHz | 130 / 45 / 22.7 and 99 / 35 / 19.4 nV/rtHz |
| ff_cold | 101 / 107 MHz | 54 / 18 / 9.1 and 53 / 18 / 9.5 nV/rtHz |

## Bias for the scaled ring

In the bias for the scaled ring M13 feeds the vn line directly and M29, a copy of the vn line, feeds the vp line, so vp follows vctrl through one pole more than vn. The forcing loop's crossover is set by C1 on gx for its phase margin at ff_cold (doc note bias-forcing-amplifier). The bias bench gives 133.9 / 70.3 MHz to vn / vp at tt, 80.3 / 39.5 MHz at ss_hot and 195.4 / 153.8 MHz at ff_cold (`signoff sim signoff/txpll.toml bias --corner C`, commit 9f1b0b7).
