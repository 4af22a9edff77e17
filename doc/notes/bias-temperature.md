# Bias: temperature coefficient of the leg current

The first ring slowed as it heated (its unstarved delay T0 slows by about 0.15 %/K), and R_s was to be a series mix of rppd (tc1 +170 ppm/K) and rhigh (tc1 -2300 ppm/K) so that a rising leg current cancelled that drift. The ring redesigned for a small T0 behaves the other way. With ideal unit currents at tt and 1.2 V it runs faster when hot, by about +0.16 %/K at band 0 and +0.22 %/K at band 7, because its starved edges are slow and the switching devices turn on at a threshold that falls by about 1 mV/K (ring design figures). Cancelling that needs a leg current that falls by 0.23 to 0.45 %/K, which no mix of rppd and rhigh gives (-0.017 %/K for rppd alone to +0.23 %/K for rhigh alone).

The kit's silicided poly resistor rsil (7 ohm/sq, tc1 +3100 ppm/K) goes the other way. R_s is therefore about 80 % rsil and 20 % rppd by resistance: R2 (R_s/3) is 93.1 µm of 0.5 µm rsil folded nine times in series with 12.4 µm of 1 µm rppd, and R7 (R_s) is the same rsil folded 29 times with 37.3 µm of rppd. The filter's R (cells/lf.sch) is the same mix (13 folds and 17.2 µm of rppd, 22 kohm), so R/R_s is 1.375 from -40 to 125 C. Because R2 carries three units of the vctrl part, its rsil needs about 1800 squares rather than the 5400 of a one-unit R_s.

| attempt | R_s | leg current coefficient at VDD/2, -40 to 125 C (bias dc bench) |
|---|---|---|
| 1 | 47 % rhigh, 53 % rppd | +1100 ppm/K (tt) |
| 2 | rppd alone | -63 to -230 ppm/K over the corners |
| 3 | 80 % rsil, 20 % rppd | -2300 to -2430 ppm/K over the corners |

With s between 0.5 and 0.87 over the bands, -0.24 %/K leaves a drift of about +0.04 %/K at band 7 and -0.05 %/K at band 0, so no single mix meets 0.04 %/K at every band, and the vco bench's drift row judges the result. The falling current also moves the window's currents: the leg current at 125 C is about 23 % below that at 27 C, which the ring's band table must cover at ss_hot.
