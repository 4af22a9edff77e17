# Ring frequency is not proportional to the leg current

The design assumes f = g·m·I_leg. With starving legs about four times the switching W/L the ring is limited by the switching pair for much of each edge, so the frequency follows the leg current only weakly and the band code less than linearly. The log sensitivity of frequency to I_leg measured on the schematic ring falls from about 0.7 at band 0 and low current to about 0.15 at band 7 and high current, and the sensitivity to the leg count m falls from about 0.7 to 0.3.

Two consequences follow. Kvco/f changes by about three times from band 0 to band 7, so Icp·Kvco/N is not the same in every band, and Kvco leaves the 150 to 350 MHz/V range in the low bands. The spread between corners is also larger than the rppd spread alone, because the switching pair sets part of the delay. With the first band table the same band and control voltage ran 1.21 times faster at ff_cold than at tt for band 0 and 1.36 times faster for band 7, and 0.81 and 0.71 times as fast at ss_hot.

With that spread a 3-bit binary table cannot cover 380 MHz at ff_cold and 725 MHz at ss_hot while keeping every band inside 20 to 25 % of its frequency. The band table was chosen for range first (m0 = 10 units, band legs of 4, 8 and 16 units, leg current proportional to vctrl - 0.1·VDD), and the band spans are wider than 25 %. The vco bench on the final cells gave:

| corner | band 0 at 0.3·VDD | band 7 at 0.7·VDD | least overlap | Kvco band 0 | Kvco band 7 |
|---|---|---|---|---|---|
| tt | 317 MHz | 985 MHz | 57 % | 578 MHz/V | 302 MHz/V |
| ss_hot | 270 MHz | 706 MHz | 55 % | 400 MHz/V | 178 MHz/V |
| ff_cold | 365 MHz | 1336 MHz | 59 % | 763 MHz/V | 457 MHz/V |

Band 7 at ss_hot misses the 725 MHz schematic target (it holds 630 MHz), and the Kvco range is missed in most bands at tt and in every band at ff_cold.

The figures come from the vco bench on the schematic (benches/vco.sp) at tt, ss_hot and ff_cold.
