# Pump: alpha for the new ring and the trim steps

The pump's up sources are PMOS copies of the ring's unit leg (24u/0.5u) on vp, and the sink follows the up current through the replica amplifier, so Icp = alpha·I_leg. With I_leg = (vctrl + VDD/6)/R_s the loop gain term is Icp·Kvco/N = alpha·s·f_ref/R_s, where s is the log sensitivity of the ring's frequency to the leg current. The ring design figures (ideal unit currents at tt) give s from about 0.5 at band 7 to 0.7 at band 0, so s = 0.6 is taken as the middle. The bias dc bench gives a slope of 22.6 µA/V for the unit leg at tt, so alpha = 470/(0.6 · 50 MHz · 22.6 µA/V) = 0.69 puts Icp·Kvco/N at 470 A·Hz/V.

Alpha is measured as the up current at out = VDD/2 over the unit PMOS leg with its drain at VDD - 0.1 V. The pump's sources sit at a far larger drain voltage than the ring's legs, so drawn widths carry about 1.3 times their share, and the fingers were drawn for the measured figure. Alpha moves from 0.684 to 0.704 between the window ends at tt (hand runs of the pump bench with vctrl at 0.3·VDD and 0.7·VDD), because the bias holds its replicas' drains where the ring holds its legs.

The first trim legs were drawn as single devices of 1/4, 1/8 and 1/16 of alpha. Narrow devices carry more current for their width, so the step from code 3 to code 4 was 5.1 % instead of 6.25 % (pump bench at tt, earlier unit). Every source and replica is now built from one finger width (0.766 µm): the base has 12 fingers and the trim legs 4, 2 and 1.

| figure (pump bench, tt) | value |
|---|---|
| alpha at codes 0 to 7 | 0.522, 0.565, 0.608, 0.651, 0.694, 0.736, 0.779, 0.822 |
| Icp at code 4, -40 / 27 / 125 C | 14.1 / 11.8 / 9.7 µA |
| signed mismatch, up over down, out = 0.3 V to VDD - 0.3 V | -1.89 to -0.19 % |
| leakage with loop_en low | at most 0.1 nA |

Icp falls with the leg current as the die heats (-0.24 %/K). Icp·Kvco/N then follows 1/R_s, and the filter's R follows R_s, so the loop bandwidth does not move with temperature.

The pump bench used to print only the largest mismatch, which starts at zero and only grows, so a pump with up and down swapped would still have printed a small positive figure. It now prints the signed mismatch at each output voltage and temperature, and the row is held to -3 to +3 %.
