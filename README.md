# derivedtxclock

derivedtxclock is the half-rate transmit clock of a 1.2 Gb/s serial-link macro on IHP SG13G2, built with
sg13_lv devices on one 1.2 V supply (1.14 to 1.26 V) from -40 to 125 °C. It is a self-biased integer-N
charge-pump PLL that multiplies a 50 MHz reference by N = 8 to 12 to give 400 to 600 MHz. The oscillator is
a five-stage current-starved ring with matched tap loads and a 3-bit band code.

Every starving leg of the ring carries one leg current, which the bias block makes as a VDD-fraction voltage
over an rppd resistor. The pump's sources sit on the ring's own vn and vp, so the pump current is a fixed
multiple of the leg current and Icp·Kvco/N is a resistor ratio times the reference frequency. Every ring node
drives the next stage and one tap buffer, and every tap carries one divider-input and one outbuf-input
replica, with the real input in place of its replica on the two used taps (divider on tap0, outbuf on tap2).

```
ref ─► refbuf ─► pfd ──up/dn──► cp ──► vctrl ──► lf (rppd R, cmim C1, C2)
                  ▲  │ lockwin   ▲        │            ▲ vc1
                  │  ▼         vn/vp      │            └── preset (rppd string taps)
                  │  logic       │        ▼
                 mmd ◄─ tap0 ◄─ ring ◄── bias (V-to-I on rppd, self-biased legs)
                                 │ tap2
                                 ▼
                              outbuf ─► clk_out (serializer clock input)
```

## Results

Every figure below comes from the schematic (xschem netlists with the kit's junction areas and estimated
wire loads); nothing is extracted yet and the phase-domain model is not built. Block figures come from
`signoff sim signoff/txpll.toml BENCH --corner CORNER` runs of this landing; the loop figures from runs
of the loop bench (txpll/loop_bench.py) at each corner. The loop bench uses two runs at each corner,
because the whole loop on transistors simulates at about 1 s of CPU time per ns: a settling run with
refbuf, pfd, cp, lf, preset and bias on transistors around an oscillator fitted to the transistor ring's
frequencies at that corner (settling run), and ten reference cycles of the whole loop on transistors
started in lock (transistor run). Each row names its run. The loop figures are from the loop bench in a
full `signoff run` of this landing at each corner.

| row | limit | tt | ss_hot | ff_cold | run | status |
|---|---|---|---|---|---|---|
| vco_fmin, band 0 at 0.3·VDD | at most 400 MHz | 317 | 270 | 365 | vco bench | met on the schematic, layout not drawn |
| vco_fmax, band 7 at 0.7·VDD | at least 600 MHz | 985 | 706 | 1336 | vco bench | met on the schematic, layout not drawn |
| band_overlap | at least 10 % | 57 | 55 | 59 | vco bench | met on the schematic, layout not drawn |
| duty, 20 mismatch samples | 47 to 53 % | 46.92 to 51.30 | 47.66 to 51.65 | 46.71 to 51.46 | duty bench | missed at tt and ff_cold (pending) |
| duty_stretch | 48.5 to 51.5 % | as above | as above | as above | duty bench | missed (stretch) |
| lock_tt, lock | locked | locked (band 1) | locked (band 3) | locked (band 0) | loop bench, settling and transistor runs | met |
| phase_error | within ±100 ps | 7.9 | 22.6 | 22.2 | loop bench, settling run | met |
| power at 600 MHz | at most 14 mW | 1.38 | (1.21) | (1.74) | loop bench, transistor run | met (held at tt) |
| lock_time, bw_min, bw_max, peaking, jitter, spur | | | | | model | not built (pending) |
| agree_phase_step, agree_freq_step | at most 20 % | | | | model and loop | not built (pending) |
| logic_bench, logic_reset, flow_route, flow_setup, flow_hold | | | | | logic | not built (pending) |

Rows of the project's own configuration, which hold the block budgets of the architecture:

| row | limit | tt | ss_hot | ff_cold | run |
|---|---|---|---|---|---|
| vctrl_bandwidth | at least 30 MHz | 66.8 | 54.2 | 79.1 | bias bench |
| leg_match | within ±5 % | 0.45 | -0.50 | 2.63 | bias bench |
| pump_match, -40 to 125 °C | at most 3 % | 0.59 | 0.39 | 0.77 | cp bench |
| pump_leakage | at most 10 nA | 0.088 | 0.079 | 0.077 | cp bench |
| reset_pulse (up / down) | 150 to 400 ps | 274 / 241 | 369 / 333 | 198 / 174 | pfd bench |
| lockwin with fb 2 ns and 10 ns early, 2 ns late, 200 ps | 1, 1, 1, 0 | met | met | met | pfd bench |
| preset_settle | at most 5 mV | 0.21 | 1.71 | 1.18 | preset bench |
| preset_leakage | at most 1 nA | 0.59 | 0.47 | 0.89 | preset bench |
| divider_moduli, N = 8 to 15 at 1.5 GHz | no miss | 0 | 0 | 0 | mmd bench |

Figures that no row holds yet: the pump current is 15.3 µA at tt with alpha = 1.21 (cp bench), Kvco is
302 to 578 MHz/V from band 7 to band 0 at tt (vco bench), the ring core draws 0.61 mW at tt (vco bench),
and the ring slows by 0.065 to 0.15 %/K at a fixed band (hand run of the vco bench circuit at tt).
signoff/pending lists what these figures leave open.

The tuning curves and the lock transient at tt are in doc/plots (written by `python3 -m txpll.plots`
from a vco bench log and a loop bench folder).

## Use

The main job runs the closed loop at the typical corner for N = 12 on the built netlists, with progress on
standard error, and prints the lock verdict, the static phase error and the supply power:

    make loop

The tests of the measurement code and of the schematic generators run with:

    make test

Both need the kit under `PDK_ROOT` (default /opt/pdk), ngspice, xschem and the Python packages in
requirements.txt.

## Sign-off

The project needs the sign-off command `signoff`, which is installed on the design machines. It runs the
benches of signoff/txpll.toml at the corners of the locked limits and holds each figure to the
specification. Only its last line, SIGNOFF PASS, is a sign-off. Until every row is met, the run ends
SIGNOFF OPEN, and signoff/pending lists every row, part and fault that is not met or not built, each with
its reason. CI (.ci/run) builds the netlists, runs the tests and `signoff run` on every configuration in
signoff/, and prints signoff/pending.

## Contents

| folder | content |
|---|---|
| cells/ | xschem leaf cells, netlisted by `make cells` into build/cells |
| spice/ | hand-written levels: ring, mmd and txpll |
| benches/ | ngspice benches, and the behavioural loop that fixed the design point |
| txpll/ | the closed-loop bench, the measurement code and the plot script |
| tests/ | tests of the measurement code, with their inputs in tests/cases |
| signoff/ | the configuration, the locked limits and the pending list |
| doc/ | the design review, design notes and plots |
