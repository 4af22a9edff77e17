# Ring: at ss and -40 °C the extracted ring does not reach 550 or 600 MHz

The band tables of the extracted ring (ec8874a, logic.band_tables on build/extracted/ring.merged.spice with the bias schematic, extracted layout) give these ranges between 0.3·VDD and 0.7·VDD:

| table | supply | band 0 | band 7 |
|---|---|---|---|
| tt, -40 °C | 1.2 V | 243 to 385 MHz | 690 to 889 MHz |
| tt, 125 °C | 1.2 V | 336 to 484 MHz | 864 to 1232 MHz |
| ss, -40 °C | 1.14 V | 158 to 263 MHz | 349 to 514 MHz |
| ss, 125 °C | 1.14 V | 213 to 325 MHz | 584 to 751 MHz |

The ss table at 125 °C agrees with the vco bench at ss_hot (216 to 327 MHz for band 0 and 590 to 752 MHz for band 7 in the CI run of 45c753d). At ss, 1.14 V and -40 °C, which no sign-off corner covers, the ring tops out at 514 MHz, so the search sets oor for N = 11 and 12. On the tables of the sliced ring at the former leg current the same table reached 642 MHz.

In the logic bench this fails three cases (`make logic` on 93e5c38, model): the search at ss -40 °C for N = 11 and 12, which never lock, and band 0 overridden at N = 12 and written in lock on the ss -40 °C table, which is never locked when band_ovr is written. They stay in as listed misses. The cause is the ring's positive temperature drift together with the slow process and the low supply, and it belongs with the ring_drift and drift rows and the slow-cold crossing, which the block benches have not run.
