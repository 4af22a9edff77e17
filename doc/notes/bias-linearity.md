# Bias: leg current linear over the window at 125 C and 1.14 V

The leg current is I_leg = (vctrl + VDD/6)/R_s. An amplifier forces vctrl onto x across R2 = R_s/3 through M12, M13 copies that current into the vm diode, and the fixed part, VDD/6 over R_s, is added into vm by a second amplifier. The linearity figure is the largest departure of a unit leg's current from its least-squares line over 0.3·VDD to 0.7·VDD, relative to the line, with the leg's drain at 0.1 V from its rail.

In the first bias M12 and M13 carried four legs of current, 85 µA at the top of the window, with only 0.3·VDD across them. At 125 C and 1.14 V the amplifier's output could not pull the gate of M12 low enough, and x reached 0.770 V for vctrl = 0.84 V (9 % low). M12 is now 96u/1u. It was sized for about 60 µA and carries at most about 45 µA with R2 at 23.85 kohm (ff_cold, 0.7·VDD).

The first hand run of the new sizes still left x 36 mV above vctrl at the top of the window at ss, 125 C. The amplifier's load mirror (4u/0.5u) dropped 0.62 V, which left the input device on the x side with 50 mV of drain-source voltage, in triode. The load mirror is now 16u/0.5u, and x follows vctrl within 2 mV.

The replicas matter as much as the forcing loop. While the cascodes of the replicas were biased from a fixed current, rn fell by 25 mV as the current doubled, and the legs, held at 0.1 V in the bench, gained current faster than the line (4 to 8 % linearity error). With regulated cascodes (doc note bias-leg-match) the error is 0.50 to 0.91 % in the bias dc bench at tt, ss_hot and ff_cold, each at its own temperature and supply and at -40 and 125 C with 1.14 V.

## Bias for the scaled ring

In the scaled ring's bias M12 is 14 degenerated units of 48u/0.5u, and the forcing amplifier's output is mirrored so that gx can fall below the pair's common source (doc note bias-forcing-amplifier). The bias dc bench gives 0.40 to 0.71 % at tt, ss_hot and ff_cold, each at its own temperature and supply and at -40 and 125 C with 1.14 V.
