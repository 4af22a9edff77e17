# derivedtxclock

derivedtxclock is the half-rate transmit clock of a 1.2 Gb/s serial-link macro on IHP SG13G2, built with
sg13_lv devices on one 1.2 V supply (1.14 to 1.26 V) from -40 to 125 °C. It is a self-biased integer-N
charge-pump PLL that multiplies a 50 MHz reference by N = 8 to 12 to give 400 to 600 MHz. The oscillator is
a five-stage current-starved ring with matched tap loads and a 3-bit band code.

Every starving leg of the ring carries one leg current, which the bias block makes as (vctrl + VDD/6)/R_s,
with the fixed part taken from a resistor string across VDD. R_s is a series mix of rsil and rppd (about
29 % rsil), so the leg current falls by about 0.10 %/K and cancels part of the ring's own speed-up when hot.
The replicas of the unit leg hold their drains at VDD/12 and 11·VDD/12, where the ring's source nodes sit.
The pump's sources sit on the ring's own vn and vp, so the pump current is α·I_leg (α = 0.78 at trim code 4),
and Icp·Kvco/N is α·s·f_ref/R_s, where s is the share of the ring's period that the leg current sets. The
filter's zero resistor is the same rsil and rppd mix, so R/R_s holds over temperature.

Each ring stage is a base slice of six units and band slices of one, two and four units. A slice is a
minimum-length switching pair (PMOS 2.8 times the NMOS) with its own starving legs of 0.5 µm, and a band
slice is switched off at the rail side of its legs. Every ring node drives the next stage and one tap
buffer, and every tap carries one divider-input and one outbuf-input replica, with the real input in place
of its replica on the two used taps (divider on tap0, outbuf on tap2).

```
ref ─► refbuf ─► pfd ──up/dn──► cp ──► vctrl ──► lf (rsil+rppd R, cmim C1, C2)
                  ▲  │ lockwin   ▲        │            ▲ vc1
                  │  ▼         vn/vp      │            └── preset (rppd string taps)
                  │  logic       │        ▼
                 mmd ◄─ tap0 ◄─ ring ◄── bias (V-to-I on rsil+rppd R_s, self-biased legs)
                                 │ tap2
                                 ▼
                              outbuf ─► clk_out (serializer clock input)
```

The control logic (rtl/, described in doc/logic.md) starts the bias, searches the band by counting fb
against the reference, keeps the nearer of the two bracketing bands, checks the band edge on the target's
side, releases the loop and reports lock. The phase-domain model (model/) is fitted at each corner to block
simulations that its own bench makes, and gives the bandwidth, peaking, jitter, spur and lock time.

## Results

Every figure below comes from the schematic (xschem netlists with the kit's junction areas and estimated
wire loads) or from the phase-domain model fitted to schematic block runs; nothing is extracted yet. The
block and model figures come from one CI run of `signoff run signoff/txpll.toml` on a fresh clone of this
landing's design (vco, duty, drift, bias, bias_dc, cp, pfd, preset, mmd and logic benches), except the model
rows, which come from `signoff sim signoff/txpll.toml model --corner C` runs of the same cells, because the
model bench ran out of its time limit in that CI run. The loop bench's figures on the sliced ring and the
new bias were not obtained in this landing: its release run ran out of its own 30-minute guard in the CI run
on the loaded machine, and the guard has since been raised. The loop figures in the last column of the
first table are those of the first ring (previous landing's cells) and are given only for reference.

| row | limit | tt | ss_hot | ff_cold | run | status |
|---|---|---|---|---|---|---|
| vco_fmin, band 0 at 0.3·VDD | at most 400 MHz | 293 | 246 | 365 | vco bench | met |
| vco_fmax, band 7 at 0.7·VDD | at least 600 MHz | 976 | 774 | 1303 | vco bench | met |
| band_overlap | at least 10 % | 73.8 | 76.3 | 63.7 | vco bench | met |
| duty, 20 mismatch samples | 47 to 53 % | 49.59 to 52.63 | 49.86 to 54.09 | 49.49 to 52.49 | duty bench | missed at ss_hot (pending) |
| duty_stretch | 48.5 to 51.5 % | as above | as above | as above | duty bench | missed (stretch) |
| bw_min, N = 8 to 12 | at least 1.5 MHz | 2.07 | 1.76 | 2.16 | model bench | met |
| bw_max, N = 8 to 12 | at most 4 MHz | 2.37 | 2.22 | 2.55 | model bench | met |
| peaking | at most 2 dB | 1.17 | 1.05 | 1.44 | model bench | met |
| jitter, 10 kHz to 25 MHz at 600 MHz (estimate) | at most 12 ps | 31.2 | 40.1 | 27.6 | model bench | missed (pending) |
| spur | at most -35 dBc | -60.7 | -73.7 | -68.9 | model bench | met |
| lock_time, from reset | at most 20 µs | 11.5 to 12.0 | 12.2 to 12.5 | 10.4 to 13.8 | model bench with the compiled logic | met |
| logic_bench | no failed check | 4 of 955 | | | logic bench | missed (pending) |
| logic_reset | no unknown output | 0 | | | logic bench | met |
| lock, lock_tt, phase_error, power, agree_phase_step, agree_freq_step | | | | | loop bench | not measured on these cells |
| flow_route, flow_setup, flow_hold | | | | | logic flow | not built (pending) |

The jitter estimate splits as follows (model bench, ps rms): bias lines 29.2, 38.5 and 22.1, ring 10.2,
10.2 and 16.3, pump and filter 3.8, 4.9 and 2.8, divider and detector under 0.1 (a kT/C estimate only), and
reference 0.3, at tt, ss_hot and ff_cold.

Rows of the project's own configuration, which hold the block budgets of the architecture:

| row | limit | tt | ss_hot | ff_cold | run |
|---|---|---|---|---|---|
| ring_share, s at the lock points | at least 0.5 (0.625 for the spread) | 0.69 to 0.82 | 0.64 to 0.77 | 0.67 to 0.81 | vco bench |
| vco_fmax_margin, band 7 at 0.7·VDD | at least 750 MHz at ss_hot | | 774 | | vco bench |
| vco_fmin_margin, band 0 at 0.3·VDD | at most 380 MHz at ff_cold | | | 365 | vco bench |
| band_overlap_margin | at least 30 % | 73.8 to 81.6 | 76.3 to 84.3 | 63.7 to 66.8 | vco bench |
| ring_drift at VDD/2 | within ±0.04 %/K | +0.03 to +0.17 | +0.07 to +0.14 | -0.19 to +0.21 | drift bench (pending) |
| drift, vctrl holding 400 and 600 MHz at the other temperature end | 0.3 to 0.7 of VDD | 0.16 to 0.66 | 0.36 to 0.67 | search lost the ring at 125 °C | drift bench (pending) |
| vctrl_bandwidth (vn, vp) | at least 30 MHz | 68, 73 | 42, 46 | 101, 107 | bias bench |
| bias_start | at most 1 µs | 239 to 241 ns | 284 to 292 ns | 190 to 192 ns | bias bench |
| leg_match, leg_linearity | ±5 %, 2 % | met | met | met | bias_dc bench |
| pump_match, signed | -3 to 3 % | met | met | -2.42 worst | cp bench |
| pump_leakage | at most 10 nA | met | met | met | cp bench |
| reset_pulse | 150 to 400 ps | met | met | met | pfd bench |
| preset_settle, preset_leakage | 5 mV, 1 nA | met | met | met | preset bench |
| divider_moduli at 1.5 GHz | no miss | 0 | 0 | 0 | mmd bench |

Figures that no row holds yet (vco bench, CI run): the fixed delay T0 is 461 to 522 ps at tt, 548 to 608 ps
at ss_hot and 464 to 589 ps at ff_cold over the bands, the unstarved ring runs 3186, 2239 and 4403 MHz, and
Kvco is 428 to 628 MHz/V at tt. The unit leg carries 7.9, 11.4 and 15.1 µA at 0.3, 0.5 and 0.7·VDD at tt
(bias_dc bench), and α is 0.78 at trim code 4 (cp bench). signoff/pending lists what is not met or not built.

The tuning curves and the lock transient in doc/plots are from the previous landing's cells and are not
redrawn yet (written by `python3 -m txpll.plots` from a vco bench log and a loop bench folder).

## Use

The main job runs the closed loop at the typical corner for N = 12 on the built netlists, with progress on
standard error, and prints the lock verdict, the static phase error and the supply power:

    make loop

The tests of the measurement code, the model, the logic's package reader and plant, and the bench decks'
measurement lines run with:

    make test

The logic's self-checking bench (cocotb on Verilator around the plant model) and its Icarus reset test run
with `make logic`, and `make band-tables` remakes the band tables in tests/cases from the ring in the tree.
One bench at one corner runs with `make sim BENCH=vco CORNER=ss_hot`.

These need the kit under `PDK_ROOT` (default /opt/pdk), ngspice, xschem, Verilator, Icarus Verilog, Yosys
and the Python packages in requirements.txt.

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
| model/ | the phase-domain model, its block runs, its bench and the plant that the logic bench closes its loops around |
| rtl/ | the control logic in SystemVerilog |
| tb/, logic/ | the logic's cocotb bench and reset test, and the Python that builds and runs them |
| tests/ | tests, with their inputs in tests/cases and the planted faults in tests/faults |
| signoff/ | the configuration, the locked limits and the pending list |
| doc/ | the design review, design notes and plots |
