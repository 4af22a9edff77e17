# Ring drift with temperature at a fixed band

The leg current is set by rppd and VDD taps, so it moves little with temperature, but the ring is limited by its switching pair for much of each edge (doc note ring-current-gain), and the switching pair slows with temperature. At a fixed band and control voltage the frequency therefore falls as the die heats:

| VDD | band | vctrl | -40 C | 27 C | 125 C | drift over -40 to 125 C |
|---|---|---|---|---|---|---|
| 1.14 V | 0 | 0.5·VDD | 474 MHz | 458 MHz | 425 MHz | -10.7 % (-0.065 %/K) |
| 1.14 V | 7 | 0.7·VDD | 997 MHz | 903 MHz | 797 MHz | -22.1 % (-0.134 %/K) |
| 1.2 V | 0 | 0.5·VDD | 496 MHz | 475 MHz | 437 MHz | -12.4 % (-0.075 %/K) |
| 1.2 V | 0 | 0.7·VDD | 630 MHz | 587 MHz | 522 MHz | -18.3 % (-0.111 %/K) |
| 1.2 V | 7 | 0.5·VDD | 1034 MHz | 940 MHz | 828 MHz | -21.9 % (-0.133 %/K) |
| 1.2 V | 7 | 0.7·VDD | 1090 MHz | 981 MHz | 858 MHz | -23.6 % (-0.143 %/K) |
| 1.26 V | 7 | 0.7·VDD | 1179 MHz | 1058 MHz | 917 MHz | -24.8 % (-0.150 %/K) |

This is four to five times the 0.03 %/K that the band search can absorb. A band chosen at -40 C with vctrl near the top of the window cannot follow a rise to 125 C, because 10 to 25 % is about one whole band span, so the loop must search again (lock is dropped when the count leaves its window) rather than track the drift.

The figures come from a hand run of the vco bench circuit at tt (build/runs/osc/drift, schematic, one run per point with the temperature set after each reset). That run used the bias before its fixed amplifier was corrected (doc note bias-fixed-part), whose fixed part sat at 0.124·VDD instead of 0.1·VDD. The leg current is not what drifts, so the drift figures are not expected to change much, but the run was not repeated. An earlier attempt set the temperature before the reset, which ngspice discards, and gave the same frequency at every temperature.
