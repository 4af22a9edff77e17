# Model: impulse-sensitivity kicks left part of the cycle out

The first impulse-sensitivity run (tt, N = 12 lock point, band 1, 24 kicks of 1 fC, five cycles apart, each 1/24 of a cycle later than the one before) had two faults. The first kick read -0.074 rad/fC, three times the largest other value, because the edges fitted before it reached back into the ring's start-up. The kicks covered 0.12 to 0.98 of the cycle only, because the ring's period and the kicks' own phase shifts moved them against the planned 1/24 steps, and the gap fell on the rising edge, where the sensitivity is largest.

The first kick now takes the four edges just before it. The kicks step by 1/20 of a cycle, so 24 of them span 1.2 cycles and the whole cycle is covered for any drift up to a fifth of a cycle. The kicks are four cycles apart, and one edge after each kick is left out of the fit. A synthetic record with a sine sensitivity is recovered within 1 % (tests).
