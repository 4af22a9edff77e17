# Ring: range and loop gain on the extracted ring

On the extracted ring at the former leg current, band 0 at 0.3·VDD ran at 423.8 MHz at ff_cold (vco bench), above the 400 MHz of vco_fmin, and the model found no band that holds N = 8 there. The schematic with 8 fF wire estimates had given 364.6 MHz. The vco bench's ratio of the extracted ring to its bare schematic was 0.92 at band 0 and 1.01 at band 7 at ff_cold, and 0.97 at both bands at ss_hot: the extracted devices carry the drawn junction areas and the kit's post-layout overlap, which offset most of the 22 fF of wiring on each node, while the estimate had been added on top of the schematic's larger default areas.

The leg current was lowered through R_s, with its rsil and rppd parts lengthened by the same factor so that its temperature coefficient is kept. Lower current lowers the loop gain through Icp = α·I_leg and through s, so the pump's sources, their replicas and the sinks were widened together to raise α.

| R_s | α at code 4 (cp bench, tt) | band 0 at 0.3·VDD, ff_cold | band 7 at 0.7·VDD, ss_hot | s at the lock points, ss_hot | bw_min to bw_max, ss_hot | bw_min to bw_max, ff_cold |
|---|---|---|---|---|---|---|
| 1 (former) | 0.78 | 423.8 MHz | 798.6 MHz (2 um nmos fingers) | 0.54 to 0.69 | 1.56 to 2.00 MHz (2 um fingers) | no band for N = 8 |
| 1.15 | 1.03 | 387.2 MHz | 739.8 MHz | 0.48 to 0.64 | not run | not run |
| 1.25 | 1.10 | 366.9 MHz | 708.5 MHz | 0.45 to 0.61 | 1.27 to 1.85 MHz | 1.88 to 2.44 MHz |
| 1.25 | 1.35 | as above | as above | as above | 1.56 to 2.31 MHz | 2.25 to 2.97 MHz |
| 1.25 | 1.47 | as above | as above | as above | 1.71 to 2.55 MHz | 2.43 to 3.25 MHz |

The figures come from signoff sim of the vco, cp and model benches at the corner named. The fitted fixed part of the period rises as the leg current falls (746 to 777 ps at ss_hot at the former current, 925 to 1013 ps at 1.25 R_s), so s at the 600 MHz lock point at ss_hot fell from 0.54 to 0.45 and the bandwidth at ss_hot fell further than Icp alone would give. R_s at 1.25 times keeps vco_fmin at ff_cold with 8 % margin and vco_fmax at ss_hot with 18 %, and α was then raised to 1.47, where the bandwidth keeps 14 % above bw_min at ss_hot and 19 % below bw_max at ff_cold, and peaking fell to 0.82 to 1.08 dB at ss_hot and 1.08 to 1.32 dB at ff_cold (model bench). The project's rows vco_fmax_margin, ring_share and ring_share_spread are missed and listed in signoff/pending.

A base slice of five units instead of six would slow band 0 by about a sixth while band 7 loses about a thirteenth, so the leg current could stay at its former value with s near 0.54 at ss_hot. It changes the band plan of the architecture and the drawn stage, and was not made.
