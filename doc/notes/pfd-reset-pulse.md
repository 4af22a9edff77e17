# Detector: the flop reset loop alone made the pump pulse too long

The first detector reset both kit flops (sg13g2_dfrbp_1) from a NAND of their Q outputs through one sg13g2_dlygate4sd1_1. The pfd bench at tt gave up and down pulses of 504 ps and 469 ps at zero phase error, against the limit of 150 to 400 ps.

The kit flop needs 250 ps from RESET_B to Q at tt. Two bare flops reset from a NAND of their Q outputs, with no delay cell at all, hold RESET_B low for 290 ps at tt, 410 ps at ss_hot and 210 ps at ff_cold (hand runs in build/runs/pump), so the flop reset loop alone cannot meet 400 ps at ss_hot.

Each output is now gated by the reset line itself (a NAND of Q and RESET_B), so the pump pulse ends one gate delay after the delay cell fires and no longer waits for the flop to clear. The flops are still reset through the same line, so RESET_B stays low for 470 ps at tt and 660 ps at ss_hot. The gated outputs stay glitch-free as long as both flops clear within the NAND and delay-cell time of each other, which holds for two identical flops with equal loads. A hand run of the pfd bench at tt then gave 231 ps (up) and 196 ps (down), and 141 ps for down at ff_cold. Two inverters after the delay cell lengthen the pulse by about 40 ps at tt, which the bench now puts at 274 and 241 ps at tt, 369 and 333 ps at ss_hot and 198 and 174 ps at ff_cold.

Up stays about 30 ps longer than down in the bench because its feedback pin is driven by a kit inverter with slower edges than the reference buffer, and the detector's input buffers do not remove the whole difference. This is a bench condition rather than a detector skew, and it accounts for most of the 0.25 to 0.43 fC of net charge at zero phase error.
