# Bias: start of vp's cascode trim at ss, 1.14 V and -40 °C

## Fault

At ss (wcs passives), 1.14 V and -40 °C the bias bench's start-up gave 1251.5 ns for the PMOS leg against the
bias_start row's 1000 ns, and at the end of its 1.5 µs run the leg current still moved by 1.0 % in 100 ns
(`signoff sim signoff/txpll.toml bias --corner ss_hot --at temp=-40 --at vdd=1.14` on e4f5eba). The
sign-off corners tt, ss_hot and ff_cold settle within 0.36 µs.

A transient of the same circuit with the ring held still (its five stages as the loop bench holds them, the
decoupling and the pump; 9 s a run, where the running ring takes 14 minutes for 6 µs and gives the same
lines within 2 mV) shows the cause:

| µs after bias_en | vp, V | ge, V | fp, V | cpr, V | cp, V | rp, V |
|---|---|---|---|---|---|---|
| before | 1.140 | 1.029 | 1.029 | 0.241 | 1.113 | 1.133 |
| 0.3 | 0.513 | 0.200 | 0.003 | 0.014 | 0.644 | 1.134 |
| 1.28 | 0.560 | 0.200 | 0.000 | 0.015 | 0.644 | 1.132 |
| 10 | 0.633 | 0.187 | 0.000 | 0.020 | 0.631 | 1.121 |
| operating point | 0.676 | 0.091 | 0.091 | 0.526 | 0.536 | 1.041 |

Before bias_en, M34 holds vp at VDD and C6 lifts ge with it. When vp falls, ge falls with it to about 0.2 V,
above its operating point of 0.09 V. cp follows ge through M81, so rp sits within 10 mV of VDD, the replica
M30 works in triode and vp stays low; the ring then runs about 1.4 times its settled speed. The rp regulator
sees rp high and takes cpr, and with it fp, to ground, but ge's operating point is only 0.09 V above that
floor, so ge is pulled down through R17 (during the bypass) and R11 with less than 0.2 V. C6 spans ge and vp,
which moves against ge with a large gain while M30 is in triode, so C6 acts many times larger, and vp
comes within 5 mV of its operating point only about 20 µs after bias_en.

ge's operating point is 0.09 V only at ss and -40 °C: it is 0.17 to 0.56 V at the other crossings of
ss, tt and ff with 1.14 and 1.26 V and -40 and 125 °C (operating points of the same circuit). The same
still-ring transient, started from all-zero nodes with bias_en 100 ns or 1 µs after the supply, gave the
PMOS leg within 1 % of its settled value at 10 to 12 µs at ss and -40 °C at both supplies, and at about
5 µs at tt, 1.14 V and -40 °C; the other crossings settled within 0.36 µs.
