# Model: bandwidth outside 1.5 to 4 MHz on the first ring

The model bench on the cells of this tree (the first ring_stage and bias) finds the loop gain Icp·Kvco/N far from the 470 A·Hz/V of the design point, and the closed-loop bandwidth outside the specification's 1.5 to 4 MHz at every corner. Peaking stays at or below 1.40 dB.

| corner | Icp·Kvco/N over N = 8 to 12 | Kvco | bandwidth | peaking |
|---|---|---|---|---|
| tt | 794 to 1111 A·Hz/V | 455 to 743 MHz/V | 4.04 to 6.24 MHz | 0.59 to 0.75 dB |
| ss_hot | 243 to 673 A·Hz/V | 207 to 491 MHz/V | 1.29 to 3.87 MHz | 0.66 to 1.40 dB |
| ff_cold | 1246 to 1564 A·Hz/V | 737 to 1028 MHz/V | 6.19 to 8.56 MHz | 0.60 to 0.69 dB |

The pump current follows the leg current as designed (11.0 to 20.3 µA at the lock points), so the spread is the oscillator's. The first ring's period carries a fixed part T0 of about 1 ns, which the leg current does not set, so Kvco/f falls from band 0 to band 7 (ring-current-gain note). At ff_cold every N locks in band 0, where Kvco is largest, and at ss_hot N = 12 locks in band 3 with 207 MHz/V, which gives the lowest bandwidth (1.29 MHz).

The rows bw_min (ss_hot, N = 12) and bw_max (tt and ff_cold) are missed with this ring. The fix is the ring with the smallest T0 that the process allows and the bias with the rppd and rhigh mix, which are not in this tree yet. The bench reads whatever cells the tree holds, so it needs no change when they land.
