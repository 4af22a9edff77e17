# Bias: start-up of the filtered fixed part

The fixed part of the leg current is set from the VDD/2 tap of the string, filtered by R5 and C2 (800 kohm of rhigh and 3 pF, about 66 kHz). A transmission gate bypasses R5 for about 300 ns after bias_en rises, timed by R6 and C3.

The first bias filtered the tap with 400 kohm and 6 pF and bypassed R5 with two NMOS devices in series. At tt and ss_hot vn and vp came within 1 % of their final values 193 ns and 300 ns after bias_en rose (bias bench). At ff_cold the bench reported 600 ns, and in the power-up case vn crossed its 1 % band only at 698 ns of a 700 ns run. Two causes were found in a hand run of the new bias with the old filter. The NMOS-only bypass is barely on at VDD/2 when the threshold is high, and the string (25 kohm at the tap) charged the 6 pF with a 150 ns time constant, so the filtered node was still 15 % low when the bypass opened and then crept up through R5. The string is now 50 kohm (12.5 kohm at the tap), C2 is 3 pF, and the bypass is a transmission gate, so the tap settles to within 0.1 % before the bypass opens.

The bench measures the start-up on the ring's own load, from all-zero nodes with bias_en 100 ns after the supply, as the time after which each unit-leg current stays within 1 % of its settled value. The legs carry a ripple of about ±25 % at the ring's frequency (the ring's switching couples into the gate lines), so the bench averages the current with two 5 ns poles, takes the settled value as the mean of the last 100 ns of the run, and prints the change between the last two 100 ns means as start_drift_pct. The run lasts up to 1.5 µs and ends earlier once both legs have settled (note bias-bench-runtime). The mean leg current with the ring running was 6.6 % above the operating point with the ring at rest (hand run at tt, before the loop compensation was changed), so the operating point cannot serve as the settled value.

The first run of the bias bench on the bias with regulated replica drains gave 270 ns at tt and 304 to 312 ns at ss_hot, but at ff_cold both legs stayed near zero for 1.4 µs. The bias had a second stable state with every line off: the vn line carried no current, so rn floated at about 0.2 V, above its VDD/12 tap, and the rn regulator held the cascode gate cn near ground, which kept vm and the vp feeders shut as well. A hand run of the bias alone at ff_cold showed cn at 0.05 to 0.13 V for the whole 1.5 µs. A 0.6 µA sink (M73) now pulls rn below its tap whenever the lines are off. The same hand run then settled the lines to within 1 mV in 200 to 380 ns after bias_en at every corner tried, and the sink costs 0.1 % of the line current.

With R_s at about 70 kohm per unit and 21-unit lines the bias bench gives 239 to 241 ns at tt, 284 to 292 ns at ss_hot and 190 to 192 ns at ff_cold.

## Bias for the scaled ring

The scaled ring's bias also filters the cascode gates cn and cp, bypassed by the same timer, and its rn regulator drives cn with four times its mirror current (doc note bias-cascode-gate-start). The bias bench gives 179 to 198 ns at tt, 240 to 278 ns at ss_hot and 128 to 152 ns at ff_cold.

The bypass now lasts 430 to 660 ns over the crossings (doc note bias-trim-start).
