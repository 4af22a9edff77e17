# Bias: placing the fixed part of the leg current

The first bias forced vctrl across a resistor to ground through an NMOS whose drain fed the vp diode. At 0.7·VDD and 1.26 V the resistor top sits at 0.88 V while the PMOS diode holds that drain near 0.7 V, so the NMOS had no headroom and the leg current would have stopped rising at the top of the window. The fixed part could not be added at the forcing node either, because any resistor from vctrl to a tap loads the loop filter with a static current. This was found while sizing, before the first bias bench run.

An amplifier now drives a PMOS (M12) that forces vctrl onto x across R2 to ground, and a matched PMOS (M13) copies that current into the vm diode. A second amplifier forces the filtered VDD/2 tap across R7, and M25 copies that current into vm as well. Every part of the leg current is therefore a ratio of rppd resistors and VDD taps. The first ring followed the leg current only weakly (doc note ring-current-gain), so its fixed part was subtracted to make the current change by three times over the window. The ring redesigned for a small fixed delay asks for a ratio of about 1.9 between the window ends, so the fixed part is now added: R7 = 3·R2 gives I_leg = (vctrl + VDD/6)/R_s.

The fixed amplifier first forced a 0.1·VDD tap across a resistor equal to R2, with a PMOS input pair. Its output must sit near 0.6 V to drive M24, above its own tail node, so the loop ran out of gain and held xf at 149 mV instead of 121 mV (operating point at tt), a 23 % error in the fixed current. The tap was moved to VDD/2, which works with the same NMOS-input amplifier as the vctrl loop. The same operating point then held xf within 6 mV of the tap.
