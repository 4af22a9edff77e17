# Bias: unit-leg current for the scaled ring

The scaled ring runs about 1.46 times faster per unit of leg current than the first drawn ring, so five times the first bias's leg current puts band 0 too high at ff_cold. With the first bias's resistors divided by five, the vco bench gave band 0 at 0.3·VDD of 556.7 MHz at ff_cold, and a new bias at 39 µA there gave 478.4 MHz, against the locked 400 MHz and the project's own 380 MHz.

Fitting T = T0 + K/I to those two points (T0 0.70 ns, K 54 ns·µA) asks for about 28 µA at 0.3·VDD at ff_cold for 380 MHz. The first sizing of the new bias gave 28.3 µA and 392 MHz (vco bench at ff_cold, hand-installed netlist). R_s, R7 and R7B and the degeneration resistors were then made 5.5 % longer, keeping the rsil and rppd mix, so the leg current still falls by about 0.1 %/K.

The lines have 24 unit legs each, not 18, so that the V-to-I current, and with it the noise in vctrl volts, stays where five times the ring's current per leg would have put it (doc note bias-line-noise).

| corner | unit leg at 0.3 / 0.5 / 0.7·VDD (µA) | coefficient at VDD/2 (%/K) |
|---|---|---|
| tt | 21.25 / 30.47 / 40.15 | -0.110 |
| ss_hot | 16.55 / 23.74 / 31.31 | -0.106 |
| ff_cold | 26.68 / 38.28 / 50.47 | -0.111 |

Figures are the NMOS unit leg with its drain at 0.1 V (`signoff sim signoff/txpll.toml bias_dc --corner C`, commit 9f1b0b7).

The vco bench on the same netlist gives the following (figures from the run logs, `signoff sim signoff/txpll.toml vco --corner C`).

| figure | ss_hot | ff_cold |
|---|---|---|
| vco_fmin, band 0 at 0.3·VDD | 213.0 MHz | 378.7 MHz |
| vco_fmax, band 7 at 0.7·VDD | 749.6 MHz | 1535 MHz |
| band_overlap | 49.7 to 67.8 % | 34.0 to 78.0 % |
| Kvco | 240 to 350 MHz/V | 363 to 842 MHz/V |
| ring_share, s at the lock points | 0.409 to 0.517 | 0.544 to 0.674 |

In both runs the bench's last part, which runs the schematic ring at bands 0 and 7 for the ratio of the two rings' frequencies, found no 13th rise of tap0 (band 7 at ss_hot, band 0 at ff_cold), so signoff reported the vco rows as not measured. That run lasts 13.5 periods of the extracted ring, while the schematic ring takes about five periods to its fifth rise and then eight of its own, which at band 7 at ss_hot are 3 % longer (ratio_band7 of 1.033 in an earlier run of the first sizing). The 13th rise misses the end of the run by less than a tenth of a nanosecond.

The schematic ring's run now lasts 16.5 periods of the drawn ring. With it every vco row was measured at the three corners (`signoff sim signoff/txpll.toml vco --corner C` on the merged tree, vco deck with the longer run). Every row of the specification holds. Band 0 at 0.3·VDD is 272.4, 213.0 and 378.7 MHz and band 7 at 0.7·VDD is 1034.5, 749.6 and 1535.1 MHz at tt, ss_hot and ff_cold. The drawn ring runs 0.98 to 1.08 times as fast as its schematic (ratio_band0 and ratio_band7). The project's own margin rows show the range is just wide enough. Band 7 at ss_hot is 0.4 MHz short of the 750 MHz margin, band 0 at ff_cold is 1.3 MHz inside the 380 MHz margin, and the span between them is 1.979 against the 1.974 that both margins need.
