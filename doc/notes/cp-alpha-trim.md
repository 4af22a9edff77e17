# Pump: alpha for the new ring and the trim steps

The pump's up sources are PMOS copies of the ring's unit leg (24u/0.5u) on vp, and the sink follows the up current through the replica amplifier, so Icp = alpha·I_leg. With I_leg = (vctrl + VDD/6)/R_s the loop gain term is Icp·Kvco/N = alpha·s·f_ref/R_s, where s is the log sensitivity of the ring's frequency to the leg current and 1/R_s is the slope of the unit leg's current against vctrl. The ring's vco bench gives s from 0.72 to 0.87 at the lock points over the three corners, so s = 0.8 is taken. The bias dc bench gives a slope of 15.0 µA/V at tt (R_s,unit of 66.7 kohm), so alpha = 470/(0.8 · 50 MHz · 15.0 µA/V) = 0.78 puts Icp·Kvco/N at 470 A·Hz/V.

Alpha is measured as the up current at out = VDD/2 over the unit PMOS leg with its drain at VDD - 0.1 V. The pump's sources sit at a far larger drain voltage than the ring's legs, so drawn widths carry about 1.3 times their share, and the fingers were drawn for the measured figure. With the earlier finger, alpha moved from 0.684 to 0.704 between the window ends at tt (hand runs of the pump bench with vctrl at 0.3·VDD and 0.7·VDD), because the bias holds its replicas' drains where the ring holds its legs.

The first trim legs were drawn as single devices of 1/4, 1/8 and 1/16 of alpha. Narrow devices carry more current for their width, so the step from code 3 to code 4 was 5.1 % instead of 6.25 % (pump bench at tt, earlier unit). Every source and replica is now built from one finger width: the base has 12 fingers and the trim legs 4, 2 and 1, so the codes step by 6.25 % of code 4 from -25 % to +18.75 %. The finger was 0.766 µm for alpha 0.694 with R_s,unit near 47 kohm, and became 0.887 µm when R_s was raised by about 1.5 (doc note bias-temperature).

| figure (pump bench, code 4 unless stated) | tt | ss_hot | ff_cold |
|---|---|---|---|
| alpha at codes 0 to 7 | 0.588, 0.636, 0.685, 0.733, 0.782, 0.830, 0.879, 0.927 | 0.569 to 0.898 | 0.640 to 1.009 |
| alpha at -40 / 27 / 125 C | 0.783 / 0.782 / 0.795 | 0.737 / 0.740 / 0.757 | 0.851 / 0.844 / 0.851 |
| Icp (up) at -40 / 27 / 125 C | 9.6 / 8.9 / 8.3 µA | 7.8 / 7.3 / 6.8 µA | 12.2 / 11.3 / 10.5 µA |
| signed mismatch, up over down, out = 0.3 V to VDD - 0.3 V | -1.98 to -0.20 % | -1.56 to -0.09 % | -2.42 to -0.26 % |
| leakage with loop_en low | at most 0.09 nA | at most 0.08 nA | at most 0.10 nA |

The figures come from `signoff sim signoff/txpll.toml cp --corner C`. Each corner runs at its own supply (1.2, 1.14 and 1.26 V), and the temperatures are those of the bench. Icp falls with the leg current as the die heats (about -0.10 %/K). Icp·Kvco/N then follows 1/R_s, and the filter's R follows R_s, so the loop bandwidth does not move with temperature beyond the ring's own change of s.

The pump bench used to print only the largest mismatch, which starts at zero and only grows, so a pump with up and down swapped would still have printed a small positive figure. It now prints the signed mismatch at each output voltage and temperature, and the row is held to -3 to +3 %.
