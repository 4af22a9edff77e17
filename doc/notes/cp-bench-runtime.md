# Pump bench: run time

The pump bench solves the pump with its bias, leg replicas and filter at every trim code, and at three temperatures at each output case with up or down on and with loop_en low. It used to take 63 separate operating points. Every one of them failed its first Newton attempt and went through dynamic gmin stepping, about 770 iterations each (a hand run at tt), so the bench took 65 s of CPU at tt and 88 to 147 s a corner in CI.

The cases with loop_en high are now points of dc sweeps, which start each point from the last solution and need a few tens of iterations for it. The output voltage is set through a behavioural source that maps a case index to 0.3, 0.45, 0.6, 0.75, VDD - 0.3 and VDD/2 V, with vout kept as the meter in series, so one sweep covers every output case of one switch state. The trim codes are a nested sweep of trim0 and trim1 for each value of trim2. The leakage cases still take a fresh operating point each at the default tolerance, because with loop_en low the pump's off nodes float. With the sweeps' tighter tolerance there, the first operating point at ss_hot and -40 C failed gmin and source stepping, and the transient fallback settled the off state elsewhere (279 nA).

A swept point stops within the default tolerance of the point before it, and at tt that left the mismatch up to 0.0013 point away from a fresh operating point. The sweeps therefore run at reltol = 1e-5, which brings them within 5.5e-5 point of the old deck at tt and 6.1e-5 at ss_hot. At ff_cold they stay up to 4.7e-4 point away, which is 2e-6 of the pump currents, below the sixth digit that the bench prints for them. In hand runs at ff_cold those values did not move with reltol = 1e-6 or vntol = 1e-9, and the old deck reproduced its own figures exactly with reltol = 1e-5 and with vout behind a separate source, so the difference comes from the sweep and not from its tolerance.

| figure (pump bench) | before, tt | after, tt | before, ss_hot | after, ss_hot | before, ff_cold | after, ff_cold |
|---|---|---|---|---|---|---|
| alpha at codes 0 to 7 | 0.587819 to 0.926786 | identical | | identical | | identical |
| alpha at -40, 27 and 125 C | 0.783359, 0.781813, 0.794775 | within 3e-6 | | within 3e-6 | | within 5e-6 |
| icp_up, icp_dn, ileg_p, ileg_n at -40, 27 and 125 C | | identical | | identical | | identical |
| mismatch_pct, 15 cases | -1.97752 to -0.199514 | -1.97756 to -0.199556, at most 5.5e-5 away | -1.56013 to -0.0875629 | -1.56019 to -0.0875239, at most 6.1e-5 away | -2.42399 to -0.257985 | -2.42439 to -0.25778, at most 4.7e-4 away |
| leak_na, 18 cases | at most 0.0900287 | at most 0.0900279 | at most 0.0786965 | at most 0.0786965 | at most 0.10119 | at most 0.101191 |
| CPU time | 65.1 s | 31.3 s | | 45.3 s | | 28.5 s |

Every column is signoff sim of the pump bench on the schematic. The before columns at ss_hot and ff_cold are those of the last CI run, whose deck was the same. The old deck rounded the up and leg currents to six digits before it took alpha at each temperature, which accounts for the last digit there. The leakage figures above 1 pA move by at most 8e-4 of their value. Those below 1 pA, the default abstol, move by up to 0.7 %, which is as much as the two switch states at the same output voltage differ in the old run. The runs took 32 s of wall time at tt, 46 s at ss_hot and 29 s at ff_cold, with a load average of 6 to 8 on the 8 cores.
