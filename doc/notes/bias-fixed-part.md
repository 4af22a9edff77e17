# Bias: placing the fixed part of the leg current

The first bias forced vctrl across a resistor to ground through an NMOS whose drain fed the vp diode. At 0.7·VDD and 1.26 V the resistor top sits at 0.88 V while the PMOS diode holds that drain near 0.7 V, so the NMOS had no headroom and the leg current would have stopped rising at the top of the window. The fixed part could not be added at the forcing node either, because any resistor from vctrl to a tap loads the loop filter with a static current. This was found while sizing, before the first bias bench run.

The amplifier now drives a PMOS (M12) that forces vctrl onto x across R2 to ground, and a matched PMOS (M13) copies that current into the vn diode. A second amplifier forces a filtered tap across R7, and that current is mirrored out of the vn diode (M27). Four legs therefore carry vctrl/R2 minus the fixed current, and every part of it is a ratio of rppd resistors and VDD taps. The fixed part is subtracted rather than added because the ring frequency follows the leg current only weakly (doc note ring-current-gain), so the leg current must change by about three times over the window to give the bands enough range.

The fixed amplifier first forced a 0.1·VDD tap across a resistor equal to R2, with a PMOS input pair. Its output must sit near 0.6 V to drive M24, above its own tail node, so the loop ran out of gain and held xf at 149 mV instead of 121 mV (operating point at tt), a 23 % error in the fixed current. The tap was moved to VDD/2 and R7 made five times R2, which gives the same 0.1·VDD/R2 with the same NMOS-input amplifier as the vctrl loop. The same operating point then held xf within 6 mV of the tap.
