# Bias: start of vp's cascode trim at ss, 1.14 V and -40 °C

## Fault

At ss (wcs passives), 1.14 V and -40 °C the bias bench's start-up gave 1251.5 ns for the PMOS leg against the
bias_start row's 1000 ns, and at the end of its 1.5 µs run the leg current still moved by 1.0 % in 100 ns
(`signoff sim signoff/txpll.toml bias --corner ss_hot --at temp=-40 --at vdd=1.14` on e4f5eba). The
sign-off corners tt, ss_hot and ff_cold settle within 0.36 µs.

A transient of the same circuit with the ring held still (its five stages as the loop bench holds them, the
decoupling and the pump; 9 s a run, where the running ring took 14 minutes of CPU time for 6 µs and gave
the same lines within 2 mV) shows the cause:

| µs after bias_en | vp, V | ge, V | fp, V | cpr, V | cp, V | rp, V |
|---|---|---|---|---|---|---|
| before | 1.140 | 1.029 | 1.029 | 0.241 | 1.113 | 1.133 |
| 0.3 | 0.513 | 0.200 | 0.003 | 0.014 | 0.644 | 1.134 |
| 1.28 | 0.560 | 0.200 | 0.000 | 0.015 | 0.644 | 1.132 |
| 10 | 0.633 | 0.187 | 0.000 | 0.020 | 0.631 | 1.121 |
| operating point | 0.676 | 0.091 | 0.091 | 0.526 | 0.536 | 1.041 |

Before bias_en, M34 holds vp at VDD and C6 lifts ge with it. When vp falls, ge falls with it to about 0.2 V,
above its operating point of 0.09 V. cp follows ge through M81, so rp sits within 10 mV of VDD, the replica
M30 works in triode and vp stays low, so the PMOS legs carry too much and the ring runs fast. The rp regulator
sees rp high and takes cpr, and with it fp, to ground, but ge's operating point is only 0.09 V above that
floor, so ge is pulled down through R17 (during the bypass) and R11 with less than 0.2 V. C6 spans ge and vp,
which moves against ge with a large gain while M30 is in triode, so C6 acts many times larger, and vp
comes within 5 mV of its operating point only about 20 µs after bias_en.

ge's operating point is 0.09 V only at ss and -40 °C: it is 0.17 to 0.56 V at the other crossings of
ss, tt and ff with 1.14 and 1.26 V and -40 and 125 °C (operating points of the same circuit). The same
still-ring transient, started from all-zero nodes with bias_en 100 ns or 1 µs after the supply, gave the
PMOS leg within 1 % of its settled value at 10 to 12 µs at ss and -40 °C at both supplies, and at about
5 µs at tt, 1.14 V and -40 °C; the other crossings settled within 0.37 µs.

The start bench at that crossing on the former bias (signoff sim on 3872cfb, ring running, bias_en 100 ns after
the supply) ended its start run 6.0 µs after bias_en with vp still moving by 1.72 mV in 200 ns, so the run
failed and lock_time_ss_cold was not measured. Its record has the ring at band 7 and VDD/2 running 1.46, 1.42,
1.40 and 1.36 times the 436.1 MHz that the same bench settles at on the mended bias (f1c0ceb) at 0.3, 1.26,
3 and 5.9 µs after bias_en, each over 100 ns.

## Attempts

Each was run as the still-ring transient above at every crossing, with bias_en 100 ns and 1 µs after the
supply; the figure is the latest time after bias_en after which the PMOS leg stays within 1 % of its value at
12 µs.

| change | ss, -40 °C | tt, 125 °C | ff, 125 °C | worst |
|---|---|---|---|---|
| none | 9.95 to 11.82 µs | 0.19 to 0.25 µs | 0.15 to 0.21 µs | 11.82 µs |
| M87 (1u/0.13u) holds ge at ground while bias_en is low | 0.30 to 0.33 µs | 0.75 to 2.96 µs | 0.89 to 1.98 µs | 2.96 µs |
| bypass timer R6 from 385 to 700 µm, no clamp | 0.55 to 10.39 µs | 0.19 to 0.25 µs | 0.15 to 0.21 µs | 10.39 µs |
| both | 0.30 to 0.33 µs | 0.38 to 0.47 µs | 0.37 to 0.54 µs | 0.54 µs |
| both, with M87 at 1u/0.5u | 0.29 to 0.32 µs | 0.36 to 0.64 µs | 1.36 to 1.57 µs | 1.57 µs |
| both, with M87 at 0.5u/0.13u | 0.23 to 0.33 µs | 0.36 to 0.47 µs | 0.37 to 0.53 µs | 0.53 µs |

With ge held at ground before bias_en, the fall of vp at bias_en takes ge below its operating point, where
the rp regulator has headroom to lift it: fp can rise to about 0.6 V. Where ge's operating point is high
(0.39 to 0.56 V at 125 °C), ge then overshoots by up to 80 mV, because cp, which M80 charges at about
2.6 V/µs, lags ge, and rp does not rise until cp is near its operating point. The bypass opened at about
300 ns, within that overshoot, and left ge above its operating point with only R11 to pull it back. Held
closed for about 600 ns (430 to 660 ns over the crossings), the bypass lets R17 pull ge back while the
regulator still has 0.4 V of headroom at those crossings. The bypass alone does not help at ss and -40 °C,
where ge starts above its operating point and the regulator has only 0.09 V to pull it down with. An M87 of
1u/0.5u leaked 28 nA from ge at ff and 125 °C (its operating point at 0.45 V drain), against 3.6 nA for
1u/0.13u, and shifted fp from ge by about 0.1 V through R11, which the regulator took microseconds to absorb;
M87 is 0.5u/0.13u.

As vp falls at bias_en, ge goes below ground, to -0.38 V at most (ss, -40 °C, 1.26 V), which forward-biases
M87's drain junction by as much; at ss, 1.14 V and -40 °C the regulator lifts ge back above ground within
about 0.3 µs.

## Figures after the fix

`signoff sim signoff/txpll.toml bias --corner C --at temp=-40,125 --at vdd=1.14,1.26` on f1c0ceb (bias
schematic, extracted ring), each corner's transistors with its passives:

| transistors | bias_start (n, p legs), ns | bias_noise, nV/√Hz | vctrl_bandwidth, MHz |
|---|---|---|---|
| ss | 130.3 to 415.4; 248.8 and 314.4 at 1.14 V and -40 °C | 23.1 to 31.2 | 38.5 to 155.5 |
| tt | 63.3 to 409.2 | 21.2 to 29.2 | 40.4 to 170.7 |
| ff | 82.8 to 404.5 | 19.5 to 27.3 | 43.5 to 189.7 |

The start bench at ss, 1.14 V and -40 °C (signoff sim on f1c0ceb) finds the ring's first edge 0.19 µs after
bias_en and every 100 ns window after it within 1 % of the settled speed, and the lock that holds comes 11.94, 11.76 and 10.90 µs after reset at N = 8, 9
and 10; no band holds N = 11 and 12 there (reach_ss_cold, ss_cold_range).
