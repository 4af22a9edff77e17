# Model: bandwidth outside 1.5 to 4 MHz on the first ring

The model bench on the cells of this tree (the first ring_stage and bias) finds the loop gain Icp·Kvco/N far from the 470 A·Hz/V of the design point, and the closed-loop bandwidth outside the specification's 1.5 to 4 MHz at every corner. Peaking stays at or below 1.28 dB.

| corner | Icp·Kvco/N over N = 8 to 12 | Kvco | bandwidth | peaking |
|---|---|---|---|---|
| tt | 792 to 1114 A·Hz/V | 452 to 742 MHz/V | 4.02 to 6.26 MHz | 0.59 to 0.75 dB |
| ss_hot | 277 to 676 A·Hz/V | 234 to 492 MHz/V | 1.47 to 3.89 MHz | 0.66 to 1.28 dB |
| ff_cold | 1248 to 1565 A·Hz/V | 736 to 1024 MHz/V | 6.20 to 8.57 MHz | 0.60 to 0.69 dB |

The pump current follows the leg current as designed (11.1 to 20.3 µA at the lock points), so the spread is the oscillator's. The first ring's period carries a fixed part T0 of about 1 ns, which the leg current does not set, so Kvco/f falls from band 0 to band 7 (ring-current-gain note). At ff_cold every N locks in band 0, where Kvco is largest, and at ss_hot N = 12 locks in band 3 with 234 MHz/V, which gives the lowest bandwidth (1.47 MHz).

The rows bw_min (ss_hot, N = 12) and bw_max (tt and ff_cold) are missed with this ring. The fix is the ring with the smallest T0 that the process allows and the bias with the rppd and rhigh mix, which are not in this tree yet. The bench reads whatever cells the tree holds, so it needs no change when they land.
