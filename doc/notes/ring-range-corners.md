# Ring range over the corners

The range is set at two corners. Band 0 at 0.3·VDD must stay at or below 380 MHz at ff_cold, and band 7 at 0.7·VDD must reach 750 MHz at ss_hot. Both are budgets with margin for the extracted ring inside the specification's 400 and 600 MHz. The band code gives 13/6 of leg current from band 0 to band 7, and the control window gives the rest, so the leg current's own spread over the corners decides whether both ends can be met.

## Attempt 1: bias with rppd alone

With the bias at commit 13611dd (R_s of rppd alone, unit current nearly flat with temperature) the vco bench gave:

| corner | unit current at 0.3 / 0.5 / 0.7 VDD | band 0 at 0.3 VDD | band 7 at 0.7 VDD | s at the lock points |
|---|---|---|---|---|
| tt | 10.9 / 15.3 / 20.0 uA | 379 MHz | 1143 MHz | 0.74 to 0.83 |
| ss_hot | 9.3 / 13.1 / 17.2 uA | 337 MHz | 960 MHz | 0.72 to 0.80 |
| ff_cold | 12.5 / 17.9 / 23.4 uA | 437 MHz | 1451 MHz | 0.75 to 0.83 |

ff_cold missed the specification's 400 MHz, while ss_hot had 28 % to spare over 750 MHz. A leg current scaled by 0.8 at every control voltage puts band 0 at about 366 MHz at ff_cold and band 7 at about 840 MHz at ss_hot.

## Attempt 2: bias with a falling leg current

To cancel the ring's drift the bias moved to an rsil and rppd mix with a leg current coefficient of -0.24 %/K (commit 761adda). The unit current at 0.3·VDD rose to 17.0 uA at ff_cold, and band 0 ran 549 MHz there (vco bench). The falling coefficient raises the current at -40 C and lowers it at 125 C, so it widens the spread between ff_cold and ss_hot by about 40 %.

Band 0 at ff_cold needs at most about 10.3 uA a unit at 0.3·VDD, and band 7 at ss_hot needs at least about 11.4 uA at 0.7·VDD, so the current at 0.7·VDD at ss_hot must be at least 1.1 times the current at 0.3·VDD at ff_cold. With a coefficient of -0.24 %/K that asks a window ratio of 2.3, and with -0.1 %/K a ratio of 1.75. Range and drift therefore pull the leg current's coefficient in opposite directions (doc note ring-temperature-drift).

## Attempt 3: lower current, milder coefficient

The bias at commit 98661b9 lowers the unit current to 7.9 / 11.4 / 15.1 uA at tt and sets its coefficient to about -0.1 %/K. The vco bench now meets every range row at the three corners:

| corner | unit current at 0.3 / 0.5 / 0.7 VDD | band 0 at 0.3 VDD | band 7 at 0.7 VDD | least overlap | s at the lock points |
|---|---|---|---|---|---|
| tt | 7.9 / 11.4 / 15.1 uA | 293 MHz | 976 MHz | 74 % | 0.69 to 0.82 |
| ss_hot | 6.2 / 9.0 / 11.9 uA | 246 MHz | 774 MHz | 76 % | 0.64 to 0.77 |
| ff_cold | 9.9 / 14.3 / 19.0 uA | 365 MHz | 1303 MHz | 64 % | 0.67 to 0.81 |

The margins are 3 % at ss_hot (774 against 750 MHz) and 4 % at ff_cold (365 against 380 MHz). The bands span about 50 % of their middle frequency at tt rather than the 35 % first planned, because the window must also absorb the leg current's spread over the corners. Kvco is therefore 376 to 628 MHz/V.
