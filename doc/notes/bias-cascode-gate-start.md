# Bias: start-up of the filtered cascode gates

The cascode gates cn and cp reach the line cascodes through 6 Mohm of rhigh onto 2 pF, which keeps the regulators' noise off the replicas (doc note bias-line-noise). For about 300 ns after bias_en a transmission gate bypasses each filter, as the string tap's is bypassed, and the timer that drives it is shared.

The first bias bench run at ss_hot gave 990 ns for the NMOS leg against the 1000 ns limit, and the leg was still creeping (start_drift_pct -0.24 %) at the end of the 1.5 µs run. A transient of the same circuit showed why. The rn regulator charged cn, about 16 pF with the gates of the 24-unit cascodes M37 and M48, from its 10 µA output stage through the 2u/4u bypass gate, so cn rose at about 0.6 V/µs and had reached only 0.33 V when the bypass opened at 450 ns. rn then still sat 13 mV below its tap, the regulator's output ran to 0.72 V, and cn followed through the filter's 12 µs time constant. Meanwhile vn had overshot to 1 V, since M13 fed a line whose cascode was still off.

The regulator's output devices M57 and M58 are now four times its mirror inputs, so it can drive 80 µA into cn, and the bypass gates are 8u/16u. cn settles by 250 ns at ss_hot, before the bypass opens, and the step that the bypass leaves on cpr moves cp by about 1 mV.

| corner | start_ns (n, p) |
|---|---|
| tt | 178.9, 197.8 |
| ss_hot | 239.9, 278.4 |
| ff_cold | 128.3, 151.5 |

Figures from `signoff sim signoff/txpll.toml bias --corner C` (commit 9f1b0b7).

The cascode gates were later moved off the filters: they now sit a fixed drop from their own lines, and the
filters carry only the regulators' trims (doc note loop-slow-tail-bias-filter). The bypass gates and their
timer stay on the trims' filters.

The bypass now lasts 430 to 660 ns over the crossings (doc note bias-trim-start).
