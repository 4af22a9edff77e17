# Bias: temperature coefficient of the leg current

R_s is a series mix of the kit's silicided poly resistor rsil (7 ohm/sq, tc1 +3100 ppm/K) and rppd (260 ohm/sq, tc1 +170 ppm/K). About 30 % of R_s is rsil, so the leg current falls by about 0.10 %/K as the die heats. R2 (R_s/3) is six 86 µm segments of 0.5 µm rsil (b=5, 7.01 kohm) in series with two 32 µm segments of 1 µm rppd (16.84 kohm), 23.85 kohm at 27 C. R7 is 3.00 times R2 in the same mix (18 segments of the same rsil, six 31.7 µm segments of rppd). The filter's R (cells/lf.sch) is 6.47 kohm of rsil and 15.55 kohm of rppd, 22.0 kohm at 27 C with the same 29.4 % rsil share, so R/R2 stays at 0.924 from -40 to 125 C.

| corner | I_leg at 0.3·VDD / VDD/2 / 0.7·VDD | coefficient at VDD/2, -40 to 125 C |
|---|---|---|
| tt, 27 C, 1.2 V | 7.91 / 11.41 / 15.11 µA | -0.102 %/K |
| ss_hot, 125 C, 1.14 V | 6.26 / 9.01 / 11.89 µA | -0.096 %/K |
| ff_cold, -40 C, 1.26 V | 9.90 / 14.32 / 19.03 µA | -0.097 %/K |

The figures are the NMOS unit leg with its drain at 0.1 V (bias dc bench, `signoff sim signoff/txpll.toml bias_dc --corner C`), and the PMOS leg is within 1 % of them. The ring's range sets two limits on the unit current. Band 0 at 0.3·VDD must stay at or below 380 MHz at ff_cold, which needs I(0.3·VDD) of at most 10.3 µA there, and band 7 at 0.7·VDD must reach 750 MHz at ss_hot, which needs I(0.7·VDD) of at least 11.4 µA (ring vco bench). The bias holds 9.90 µA and 11.89 µA, about 4 % inside both limits. R_s was set for equal margin at the two limits, which puts the tt currents about 3 % below the 8.2 / 11.7 / 15.6 µA first asked for.

## Choice of the mix

The ring with a small fixed delay runs faster when hot at a fixed leg current, by about +0.1 %/K at band 0 and +0.17 to +0.27 %/K at band 7 (ring design figures). A leg current that falls with temperature cancels part of that drift, but it also raises the current at -40 C, where the ring is fastest, and lowers it at 125 C, where the ring is slowest. The locked range rows therefore limit how far the coefficient can go, and the drift row takes what is left.

| attempt | R_s | coefficient (bias dc bench) | result |
|---|---|---|---|
| 1 | 47 % rhigh, 53 % rppd | +0.11 %/K (tt) | the wrong sign for this ring |
| 2 | rppd alone | -0.006 to -0.023 %/K over the corners | little drift cancelled |
| 3 | 80 % rsil, 20 % rppd, R_s,unit about 47 kohm | -0.23 to -0.24 %/K | vco_fmin missed |
| 4 | 29 % rsil, 71 % rppd, R_s,unit about 70 kohm | -0.09 to -0.10 %/K | range limits met at ss_hot and ff_cold |

Attempt 3 gave 11.9 / 17.2 / 22.8 µA at tt and about 17 µA at 0.3·VDD at ff_cold. In the ring's vco bench band 0 at 0.3·VDD then ran at 412 MHz at tt and 549 MHz at ff_cold, against the locked limit of 400 MHz. The cause was twofold. The window's low end was set too high for tt, and the steep coefficient added about 16 % at -40 C on top of the fast corner's lower resistance. Attempt 4 raised R_s by about 1.5 and cut the rsil share to 29 %, which brought the ff_cold current at 0.3·VDD down to 9.9 µA.

The corner's resistor spread (rsil 6.02 to 7.98 ohm/sq, rppd 234 to 286 ohm/sq) moves the whole window by about 12 % and adds to the temperature term. The two range limits leave I_ss(0.7·VDD)/I_ff(0.3·VDD) at 1.20 against the 1.1 that the ring needs.

## Bias for the scaled ring

For the scaled ring R2 is R_s/24, 1.09 kohm at 27 C: 44.3 µm segments of 2 µm rsil (b=1) in series with four parallel 2 µm rppd pieces, 29 % rsil. R7 is three times R2 in the same mix, within 0.1 %. The unit leg carries 21.25 / 30.47 / 40.15 µA at tt, 16.55 / 23.74 / 31.31 µA at ss_hot and 26.68 / 38.28 / 50.47 µA at ff_cold at 0.3·VDD, VDD/2 and 0.7·VDD, with -0.106 to -0.111 %/K at VDD/2 (doc note bias-leg-current-range).
