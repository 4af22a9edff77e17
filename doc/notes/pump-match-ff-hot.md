# Pump: up and down mismatch at ff and 125 C

The pump's sink follows the up current through a replica: the matching amplifier drives the sink gate (vnc) until the replica node rep sits at out, so the replica sink and the main sink carry the same current with the same drain voltage. Any voltage left between rep and out appears across the sinks' drains and is turned into mismatch by their output conductance.

After the sources, replicas and sinks were widened 1.64 times for alpha 0.46 (doc note pump-alpha-scaled), pump_match read -3.46 % at ff_cold, out = 0.3 V and 125 C, where the down current was larger than the up current. A hand run of the cp bench's operating point at that case (ff, 1.26 V, 125 C, out = 0.3 V, up and then down switched on) showed the cause:

| quantity | 0.5 um sinks | 1 um sinks |
|---|---|---|
| vnc, against the sink threshold | 0.112 V, 0.140 V | 0.179 V, 0.123 V |
| rep - out | -34 mV | -22 mV |
| amplifier pull-down mirrors (MamN8, MamN10), Vds against Vdsat | 0.112 V against 0.19 to 0.20 V (triode), 0.77 to 0.79 of their diodes' current | 0.179 V against 0.19 to 0.20 V, 0.91 to 0.92 |
| replica sink, gds at 16.5 uA | 19.2 uS | 11.9 uS |
| main sink drain (down) against replica sink drain | 0.258 V against 0.228 V | 0.259 V against 0.239 V |
| down against up current | 17.06 against 16.48 uA | 16.71 against 16.48 uA |

The wide sinks ran in weak inversion at ff and 125 C, so vnc sat below the sink threshold and below the saturation voltage of the amplifier's NMOS output mirrors. The amplifier lost the balance of its output stage and held rep 34 mV below out. The main sink's drain then sat 30 mV above the replica's, and at about 1.2 %/10 mV of output conductance that gave the -3.5 %.

The other suspects were clean in the same run. The up switch and its replica dropped 0.320 V and 0.351 V (the 1u/0.13u PMOS is saturated at out = 0.3 V and acts as a cascode), which left su and sr_u 3 mV apart, and the down switch and its replica dropped 42 mV and 38 mV. The PMOS input pair carried the loop with its tail saturated (am_tp at 0.70 V), while the NMOS pair was near cut-off with its tail in triode (am_tn at 0.09 V), as intended below 0.6 V. The enable and trim gates pass vp to the source gates within 0.1 mV.

## Fix

The sink and the replica sink are now 18.98 um wide and 1 um long in four fingers, which keeps their gate area and random matching. The longer sink raises vnc by 67 mV at ff and 125 C, so the amplifier's output mirrors come close to saturation, and it lowers the output conductance by about 40 %. The headroom at out = 0.3 V holds at ss and -40 C, where the mismatch improved from -1.08 % to -0.66 %. Leakage with loop_en low also fell, from 1.6 nA to 0.14 nA at ff_cold.

The sink's transconductance at ff and 125 C fell from 316 uS to 235 uS, and a 30 mV step of out in a transient of the same circuit then left rep with 13 to 15 % of overshoot at ff and 125 C (out = 0.3 V and 0.96 V), against none before. The Miller capacitor CC was raised from 0.3 pF to 0.44 pF (17 by 17 um), which brings the overshoot below 3 %. The replica loop then settles to within 1 mV in 9 ns, against 8 ns before.

## Results

The figures come from `signoff sim signoff/txpll.toml cp --corner C` on the schematic, each corner at its own supply and at -40, 27 and 125 C.

| figure | tt before | tt after | ss_hot before | ss_hot after | ff_cold before | ff_cold after |
|---|---|---|---|---|---|---|
| pump_match, 15 cases (%) | -2.55 to -0.23 | -1.26 to -0.17 | -1.99 to -0.12 | -1.06 to -0.08 | -3.46 to -0.29 | -1.42 to -0.22 |
| pump_leakage, largest (nA) | 0.31 | 0.023 | 0.059 | 0.073 | 1.60 | 0.14 |
| alpha at code 4 | 0.460689 | 0.460689 | 0.45667 | 0.45667 | 0.481335 | 0.481335 |

The sources are unchanged, so alpha at every trim code and the up currents are identical. The pfd bench at tt gives the same reset pulse (241.14 ps) and window flags (1, 1, 1, 0), and its net charge at zero phase error fell from 0.43 fC to 0.25 fC.

About -22 mV of amplifier offset remains at ff and 125 C. Most of it comes from the P-pair side's NMOS turning mirror (MamN8B), which has its drain at 0.88 V against its diode's 0.27 V and carries 1.33 times the diode's current at that corner. Longer mirrors (2 um) reduced it only to 1.26 times in a hand run, because those devices also run near weak inversion there.
