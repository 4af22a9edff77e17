# Bias: unit legs matched where the ring holds their drains

The ring's starving legs spend most of each cycle with their drains near 0.1 V from their rails (mean sn 0.10 to 0.13 V, sp 0.08 to 0.1 V below VDD, in weak or moderate inversion, ring design figures). A gate line made by a plain diode holds its replica at Vds = Vgs, 0.3 to 0.45 V, so the ring's legs carry a different current from the replica, and the NMOS and PMOS legs do not lose the same share. A hand run with plain 24-unit diodes of the earlier 4u/0.5u unit, and unit legs at 0.1 V, gave PMOS over NMOS of +5.4 % to +20.8 % over the corners and over -40 to 125 C, a spread that no fixed ratio can centre within ±5 %. The first bias read +7.6 % at the ring's drain voltages against 0.45 % at VDD/2.

Every leg unit in the bias now has its drain at rn (NMOS) or rp (PMOS): the vm diode, the vp feeders, both lines and the vn feeders are stacks of ring unit legs under a cascode, and the cascode gates cn and cp are driven by two small amplifiers that hold rn at VDD/12 and rp at 11·VDD/12, both taps of the string. The NMOS-input amplifier for rp works through two NMOS followers, because at a common mode near VDD its pair sat in triode and left rp 22 mV low.

| attempt | replica drains | result (hand runs of the bias dc circuit) |
|---|---|---|
| cascode gates on string taps | rn 0.03 to 0.19 V over the corners | the NMOS cascode cut off at ss, -40 C, 1.14 V |
| self-biased cascodes (gate on the line) | rn 0.01 to 0.04 V | the replicas sat deep in triode |
| cascode gates from a replica at the fixed current | rn fell 25 mV as the current doubled | 4 to 8 % linearity error, match -5 to +19 % |
| regulated cascode gates | rn and rp within 10 mV of 0.1 V | match -0.4 to -1.8 %, linearity 0.5 to 0.9 % (final unit, every corner tried) |

The bias dc bench (benches/bias_dc.sp) measures the match on one ring unit leg of each polarity with its drain at 0.1 V from its rail, at both window ends and at VDD/2.

With R_s at about 70 kohm per unit and 21-unit lines the bias dc bench gives a match of -0.69 to +0.97 % at tt, ss_hot and ff_cold, each at its own temperature and supply and at -40 and 125 C with 1.14 V.

## Bias for the scaled ring

The scaled ring's bias keeps the regulated replica drains, feeds the vp line from a copy of the vn line, and needed a narrower cascode on that copy and matched drains in the regulators' mirrors (doc note bias-line-copy-match). The bias dc bench gives +0.44 to +1.51 % at tt, +0.36 to +2.14 % at ss_hot and +0.88 to +1.80 % at ff_cold.
