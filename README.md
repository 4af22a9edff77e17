# derivedtxclock

derivedtxclock is the half-rate transmit clock of a 1.2 Gb/s serial-link macro on IHP SG13G2, built with
sg13_lv devices on one 1.2 V supply (1.14 to 1.26 V) from -40 to 125 °C. It is a self-biased integer-N
charge-pump PLL that multiplies a 50 MHz reference by N = 8 to 12 to give 400 to 600 MHz. The oscillator is
a five-stage current-starved ring with matched tap loads and a 3-bit band code.

Every starving leg of the ring carries one leg current, which the bias block makes as (vctrl + VDD/6)/R_s,
with the fixed part taken from a resistor string across VDD. R_s is a series mix of rsil and rppd (about
29 % rsil), so the leg current falls by about 0.10 %/K and cancels part of the ring's own speed-up when hot.
The replicas of the unit leg hold their drains at VDD/12 and 11·VDD/12, where the ring's source nodes sit.
The pump's sources sit on the ring's own vn and vp, so the pump current is α·I_leg (α = 1.47 at trim code 4),
and Icp·Kvco/N is α·s·f_ref/R_s, where s is the share of the ring's period that the leg current sets. The
filter's zero resistor is the same rsil and rppd mix, so R/R_s holds over temperature.

Each ring stage is a base slice of six units and band slices of one, two and four units. A slice is a
minimum-length switching pair (PMOS 2.8 times the NMOS) with its own starving legs of 0.5 µm, and a band
slice is switched off at the rail side of its legs. Every ring node drives the next stage and one tap
buffer, and every tap carries one divider-input and one outbuf-input replica, with the real input in place
of its replica on the two used taps (divider on tap0, outbuf on tap2).

The ring is drawn by a Magic script (layout/ring.tcl, doc/ring_layout.png): the five stages stand in one
column in the order 0, 4, 1, 3, 2, so that every node, the return included, is two stubs and one metal5 track
of the same length between vss shields, and each node carries 22.4 to 22.5 fF of wiring. Each tap buffer
and its two load slots are placed alike on every node, vn and vp run in matched trunks decoupled by four
30 by 30 µm MIMs, and ptap and n-well rings surround the block (138 by 183 µm). Every bench that holds the
ring simulates it as extracted from that drawing.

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
wire loads) or from the phase-domain model fitted to schematic block runs; nothing is extracted yet. All of
them come from one CI run (`.ci/run` on a fresh clone of commit 7f2e231 with an empty HOME, 76 minutes on
8 cores), which ended SIGNOFF OPEN.

| row | limit | tt | ss_hot | ff_cold | run | status |
|---|---|---|---|---|---|---|
| vco_fmin, band 0 at 0.3·VDD | at most 400 MHz | 292.9 | 246.0 | 364.6 | vco bench | met |
| vco_fmax, band 7 at 0.7·VDD | at least 600 MHz | 975.6 | 774.2 | 1303 | vco bench | met |
| band_overlap | at least 10 % | 73.8 to 81.6 | 76.3 to 84.3 | 63.7 to 66.8 | vco bench | met |
| duty, 20 mismatch samples | 47 to 53 % | 49.52 to 52.65 | 49.71 to 54.08 | 49.48 to 52.47 | duty bench | missed at ss_hot (pending) |
| duty_stretch | 48.5 to 51.5 % | as above | as above | as above | duty bench | missed (stretch) |
| bw_min and bw_max, N = 8 to 12 | 1.5 to 4 MHz | 2.07 to 2.36 | 1.76 to 2.22 | 2.17 to 2.54 | model bench | met |
| peaking | at most 2 dB | 1.07 to 1.17 | 0.89 to 1.05 | 1.28 to 1.44 | model bench | met |
| jitter, 10 kHz to 25 MHz at 600 MHz (estimate) | at most 12 ps | 31.3 | 40.8 | 27.7 | model bench | missed (pending) |
| spur | at most -35 dBc | -63.0 to -60.8 | -77.5 to -73.7 | -82.1 to -69.7 | model bench | met |
| lock_time, from reset | at most 20 µs | 11.6 to 11.8 | 12.2 to 12.5 | 10.4 to 13.8 | model bench with the compiled logic | met |
| lock and lock_tt | locked | 1 | 1 | 1 | loop bench | met |
| phase_error (static, whole transistor loop) | ±100 ps | 2.79 | 1.61 | 0.82 | loop bench | met, with an open item |
| power | at most 14 mW | 2.02 | 1.60 | 2.57 | loop bench | met |
| agree_phase_step | at most 20 % | 4.57 | 5.71 | 15.36 | loop bench against the model | met |
| agree_freq_step | at most 20 % | 12.70 | 11.41 | 9.95 | loop bench against the model | met |
| logic_bench | no failed check | 4 of 955 | | | logic bench | missed (pending) |
| logic_reset | no unknown output | 0 | | | logic bench | met |
| flow_route, flow_setup, flow_hold | | | | | logic flow | not built (pending) |

The static phase error is the zero of a line fitted to each settled cycle's filter charge against its phase
error, because the settled transistor run starts 0.2 to 0.5 % off frequency. The mean of its last four
cycles reads 71.8, 69.5 and 298.5 ps at tt, ss_hot and ff_cold. In the previous CI run (01b273c) the zero lay
16, 31 and 107 ps below the smallest error that the fitted cycles reached, so it is an extrapolation at every corner
(doc/notes/loop-settled-phase-error.md, and loop_phase_error in signoff/pending). The jitter estimate splits
as follows (model bench, ps rms): bias lines 29.2, 38.5 and 22.1, ring 10.4, 12.7 and 16.5, pump and filter
3.8, 4.9 and 2.8, divider and detector under 0.1 (a kT/C estimate only), and reference 0.3, at tt, ss_hot
and ff_cold.

Rows of the project's own configuration, which hold the block budgets of the architecture and the logic's
band search:

| row | limit | tt | ss_hot | ff_cold | run |
|---|---|---|---|---|---|
| ring_share, s at the lock points | at least 0.5 (0.625 for the spread) | 0.69 to 0.82 | 0.64 to 0.77 | 0.67 to 0.81 | vco bench |
| vco_fmax_margin, band 7 at 0.7·VDD | at least 750 MHz at ss_hot | | 774.2 | | vco bench |
| vco_fmin_margin, band 0 at 0.3·VDD | at most 380 MHz at ff_cold | | | 364.6 | vco bench |
| band_overlap_margin | at least 30 % | 73.8 to 81.6 | 76.3 to 84.3 | 63.7 to 66.8 | vco bench |
| ring_drift at VDD/2 | within ±0.04 %/K | +0.03 to +0.17 | +0.07 to +0.14 | -0.19 to +0.21 | drift bench (pending) |
| drift, vctrl holding 400 and 600 MHz at the other temperature end | 0.3 to 0.7 of VDD | 0.16 to 0.66 | 0.36 to 0.67 | search lost the ring at 125 °C | drift bench (pending) |
| vctrl_bandwidth (vn, vp) | at least 30 MHz | 68.2, 72.9 | 42.2, 46.3 | 101.3, 107.3 | bias bench |
| bias_start | at most 1 µs | 239 to 241 ns | 284 to 292 ns | 190 to 192 ns | bias bench |
| leg_match | ±5 % | -0.24 to 0.66 | -0.58 to 0.19 | -0.11 to 0.97 | bias_dc bench |
| leg_linearity | at most 2 % | 0.51 to 0.90 | 0.50 to 0.88 | 0.54 to 0.91 | bias_dc bench |
| pump_match, signed | -3 to 3 % | -1.98 to -0.20 | -1.56 to -0.09 | -2.42 to -0.26 | cp bench |
| pump_leakage | at most 10 nA | 0.09 | 0.08 | 0.10 | cp bench |
| reset_pulse | 150 to 400 ps | 241.1 | 369.3 | 174.2 | pfd bench |
| lockwin, fb leading 2 and 10 ns, lagging 2 ns, and within 0.2 ns | flag, flag, flag, clean | 1, 1, 1, 0 | 1, 1, 1, 0 | 1, 1, 1, 0 | pfd bench |
| preset_settle | at most 5 mV | 0.21 | 1.72 | 1.18 | preset bench |
| preset_leakage | at most 1 nA | 0.59 | 0.47 | 0.89 | preset bench |
| divider_moduli at 1.5 GHz | no miss | 0 | 0 | 0 | mmd bench |
| logic_search, failed checks of the band-edge sweep | none | 0 | | | logic bench |

Figures that no row holds yet (vco bench, same CI run): the fixed delay T0 is 461 to 522 ps at tt, 548 to
608 ps at ss_hot and 464 to 589 ps at ff_cold over the bands, the unstarved ring runs 3186, 2239 and 4403 MHz,
and Kvco is 428 to 628 MHz/V at tt, 376 to 548 at ss_hot and 478 to 570 at ff_cold. The unit leg carries 7.9,
11.4 and 15.1 µA at 0.3, 0.5 and 0.7·VDD at tt (bias_dc bench), and α is 0.78 at trim code 4 (cp bench).
signoff/pending lists what is not met or not built.

The planted faults band_legs_swapped (vco bench, band_overlap), lf_r_tenth (model bench, peaking) and
search_reversed (logic bench, logic_search) were caught in the same run.

Wall time of each bench run in that CI run, with eight runs side by side and the loop and model benches
running three and four ngspice processes each (522 minutes of CPU time in all, user and system, from `time` around .ci/run):

| bench | tt | ss_hot | ff_cold |
|---|---|---|---|
| loop | 2847 s | 2824 s | 2669 s |
| model | 770 s | 745 s | 835 s |
| bias | 717 s | 534 s | 519 s |
| drift | 606 s | 540 s | 503 s |
| mmd | 389 s | 392 s | 384 s |
| pfd | 253 s | 229 s | 265 s |
| vco | 315 s | 316 s | 319 s |
| cp | 52 s | 87 s | 48 s |
| preset | 29 s | 23 s | 29 s |
| duty, 20 samples | up to 190 s a sample, 5734 s for all 60 | | |
| logic | 544 s | | |

The planted faults took 340 to 431 s (vco), 349 to 415 s (model) and 325 s (logic). The spec phase took 3697
s and the fault phase 771 s. The loop bench is over its 15 minutes a corner and CI over its 45 minutes
(loop_bench_time and ci_time in signoff/pending). doc/notes/ci-schedule.md gives the three rounds of cuts
so far and why the loop's release run at ss_hot, about 30 minutes of CPU time, keeps CI over 45 minutes.

The tuning curves and the lock transient in doc/plots are from an earlier landing's cells and are not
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

The ring is drawn by layout/ring.tcl, a Magic script that `make layout` runs into build/layout. `make
extracted` has `signoff extract` write Magic's netlist of each drawn cell and layout/merge_fingers.py write
each transistor's fingers as one device with m, the netlist that both configurations simulate (doc note
ring-extracted-netlist). `make ring-plot` draws doc/ring_layout.png.

These need the kit under `PDK_ROOT` (default /opt/pdk), ngspice, xschem, Magic, Verilator, Icarus Verilog,
Yosys and the Python packages in requirements.txt, and the plot of the layout needs KLayout's Python module
(`PYTHON_EXE`).

## Sign-off

The project needs the sign-off command `signoff`, which is installed on the design machines. It runs the
benches of signoff/txpll.toml at the corners of the locked limits and holds each figure to the
specification, with the ring and its cells simulated as extracted from their layout. signoff/ring.toml
holds the drawn ring to zero DRC errors in the kit's deck, an LVS match and the tap spacing of the taps
bench. Only its last line, SIGNOFF PASS, is a sign-off. Until every row is met, the run ends
SIGNOFF OPEN, and signoff/pending lists every row, part and fault that is not met or not built, each with
its reason. CI (.ci/run) builds the netlists, runs the tests and `signoff run` on every configuration in
signoff/, and prints signoff/pending.

## Contents

| folder | content |
|---|---|
| cells/ | xschem leaf cells, netlisted by `make cells` into build/cells |
| layout/ | the Magic script that draws the ring, the finger merge of its extracted netlist and the layout plot |
| spice/ | hand-written levels: ring, mmd and txpll |
| benches/ | ngspice benches, and the behavioural loop that fixed the design point |
| txpll/ | the closed-loop bench, the measurement code and the plot script |
| model/ | the phase-domain model, its block runs, its bench and the plant that the logic bench closes its loops around |
| rtl/ | the control logic in SystemVerilog |
| tb/, logic/ | the logic's cocotb bench and reset test, and the Python that builds and runs them |
| tests/ | tests, with their inputs in tests/cases and the planted faults in tests/faults |
| signoff/ | the configurations, the locked limits and the pending list |
| doc/ | the design review, design notes and plots |
