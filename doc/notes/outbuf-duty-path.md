# duty offset at the low end of the range

The duty bench at tt (20 mismatch samples, schematic) gave 46.92 to 48.73 % at band 0 with vctrl at 0.3*VDD (about 300 MHz), so one sample missed the 47 % limit. At band 7 with vctrl at 0.7*VDD (about 980 MHz) the same samples gave 49.69 to 51.30 %. At ff_cold two of 20 samples missed at band 0 (lowest 46.71 %), and at ss_hot every sample met the limit (47.66 to 51.65 %).

A nominal run of the same deck without mismatch, measured at the half-supply crossing over cycle 21, shows where the offset builds up at band 0.

| net | duty (%) |
|---|---|
| ring node2 | 48.33 |
| tap2 (tap_buf output) | 51.94 |
| clk_out (outbuf output) | 48.04 |

The outbuf inverts and adds less than 0.3 points. Most of the offset is made between the ring node and the tap output, because the starved edges of band 0 are slow and the tap_buf input stage does not switch at the crossing point of the ring node. The offset is smaller at band 7 where the ring edges are faster. A skew in the outbuf cannot remove it, because a fixed delay shift would move the duty by about three times as much at band 7 as at band 0. The correction belongs in the tap_buf input stage or in the ring stage symmetry.
