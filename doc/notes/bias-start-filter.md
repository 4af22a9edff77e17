# Bias: start-up tail from the fixed-part filter at ff_cold

The fixed part is filtered by 400 kohm and 6 pF (about 60 kHz), and an RC timer bypasses the filter resistor for about 300 ns after bias_en rises. At tt and ss_hot vn and vp came within 1 % of their final values 193 ns and 300 ns after bias_en rose (bias bench). At ff_cold the bench reported 600 ns, and in the power-up case vn crossed its 1 % band only at 698 ns of a 700 ns run, which means it was still moving when the run ended. The timer is shorter at ff_cold (bcs passives) while the filter node still has a small error to make up through the 2.5 us filter time constant, so the 1 us start-up is not shown at that corner.

Two fixes are open and neither has been run: a longer bypass (a larger timer capacitor) or a transmission gate in place of the two NMOS bypass devices, and a longer bench run so that the final value is taken after the filter has settled.
