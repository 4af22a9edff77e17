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

The ring and its cells are simulated as extracted from their drawing (Magic, capacitance only, with each
transistor's fingers written as one device with m); every other block is its schematic, and the model is
fitted to those runs. All figures come from one CI run (`.ci/run` on a fresh clone of commit fcda400 with an
empty HOME, 78 minutes on 8 cores). signoff/ring.toml ended SIGNOFF PASS; signoff/txpll.toml ended SIGNOFF FAIL, because the planted fault band_legs_swapped could no longer be caught (below). The README at commit 4dda583 gives the schematic figures of the
CI run of 7f2e231 for comparison.

| row | limit | tt | ss_hot | ff_cold | run | status |
|---|---|---|---|---|---|---|
| vco_fmin, band 0 at 0.3·VDD | at most 400 MHz | 274.5 | 215.9 | 366.9 | vco bench | met |
| vco_fmax, band 7 at 0.7·VDD | at least 600 MHz | 945 | 708.5 | 1396 | vco bench | met |
| band_overlap | at least 10 % | 55.7 to 64.6 | 63.6 to 72.5 | 39.7 to 54.6 | vco bench | met |
| tap_spacing (signoff/ring.toml) | at most 1 % | 0.14 to 0.67 | 0.64 to 0.94 | 0.69 to 0.95 | taps bench | met |
| duty, 20 mismatch samples | 47 to 53 % | 48.84 to 54.24 | 50.06 to 54.56 | 48.28 to 54.75 | duty bench | missed (pending) |
| bw_min and bw_max, N = 8 to 12 | 1.5 to 4 MHz | 1.90 to 2.81 | 1.71 to 2.55 | 2.43 to 3.25 | model bench | met |
| peaking | at most 2 dB | 0.95 to 1.25 | 0.82 to 1.08 | 1.08 to 1.32 | model bench | met |
| jitter, 10 kHz to 25 MHz at 600 MHz (estimate) | at most 12 ps | 26.3 | 30.5 | 21.4 | model bench | missed (pending) |
| spur | at most -35 dBc | -62.7 to -61.0 | -80.0 to -72.1 | -74.0 to -66.2 | model bench | met |
| lock_time, from reset | at most 20 µs | 11.48 to 11.62 | 11.86 to 12.14 | 10.54 to 14.24 | model bench with the compiled logic | met |
| lock | locked | 1 | 1 | 1 | loop bench | met |
| phase_error (static, whole transistor loop) | ±100 ps | -1.85 | -10.61 | 15.26 | loop bench | met |
| power | at most 14 mW | 1.75 | 1.47 | 2.28 | loop bench | met |
| agree_phase_step | at most 20 % | 23.37 | 6.12 | 4.05 | loop bench against the model | missed at tt (pending) |
| agree_freq_step | at most 20 % | 7.26 | 6.87 | 12.65 | loop bench against the model | met |
| logic_bench | no failed check | 4 of 955 | | | logic bench | missed (pending) |
| logic_reset | no unknown output | 0 | | | logic bench | met |
| flow_route, flow_setup, flow_hold | | | | | logic flow | not built (pending) |

The vco bench also runs the schematic ring at bands 0 and 7 at VDD/2 beside the extracted one: the extracted
ring runs at 0.883 and 0.952 of it at tt, 0.858 and 0.897 at ss_hot and 0.920 and 1.013 at ff_cold. Each
drawn node carries 22.4 to 22.5 fF of wiring, and the extracted devices carry the drawn junction areas and
the kit's post-layout overlap, which is smaller than its schematic default (doc/notes/ring-range-extracted.md).
The jitter estimate splits as follows (model bench, ps rms): bias lines 22.3, 27.2 and 18.0, ring 13.7, 13.2
and 11.3, pump and filter 2.8, 3.5 and 2.2, divider and detector under 0.1 (a kT/C estimate only), and
reference 0.3, at tt, ss_hot and ff_cold.

Rows of the project's own configuration, which hold the block budgets of the architecture and the logic's
band search:

| row | limit | tt | ss_hot | ff_cold | run |
|---|---|---|---|---|---|
| ring_share, s at the lock points | at least 0.5 (0.625 for the spread) | 0.499 to 0.633 | 0.445 to 0.606 | 0.537 to 0.713 | vco bench (pending) |
| vco_fmax_margin, band 7 at 0.7·VDD | at least 750 MHz at ss_hot | | 708.5 | | vco bench (pending) |
| vco_fmin_margin, band 0 at 0.3·VDD | at most 380 MHz at ff_cold | | | 366.9 | vco bench |
| band_overlap_margin | at least 30 % | 55.7 to 64.6 | 63.6 to 72.5 | 39.7 to 54.6 | vco bench |
| ring_drift at VDD/2 | within ±0.04 %/K | +0.11 to +0.24 | +0.09 to +0.18 | +0.13 to +0.20 | drift bench (pending) |
| drift, vctrl holding 400 and 600 MHz at the other temperature end | 0.3 to 0.7 of VDD | 0.11 to 0.80 | 0.17 to 0.79 | search lost the ring | drift bench (pending) |
| vctrl_bandwidth (vn, vp) | at least 30 MHz | 63.2, 68.5 | 38.3, 42.6 | 93.5, 100.6 | bias bench |
| bias_start | at most 1 µs | 233 to 236 ns | 282 to 289 ns | 183 to 185 ns | bias bench |
| leg_match | ±5 % | -0.24 to 1.12 | -0.43 to 0.71 | -0.07 to 1.41 | bias_dc bench |
| leg_linearity | at most 2 % | 0.49 to 0.90 | 0.48 to 0.87 | 0.55 to 0.91 | bias_dc bench |
| pump_match, signed | -3 to 3 % | -2.19 to -0.22 | -1.70 to -0.10 | -2.82 to -0.28 | cp bench |
| pump_leakage | at most 10 nA | 0.09 | 0.07 | 0.54 | cp bench |
| reset_pulse | 150 to 400 ps | 241.1 | 369.3 | 174.2 | pfd bench |
| lockwin, fb leading 2 and 10 ns, lagging 2 ns, and within 0.2 ns | flag, flag, flag, clean | 1, 1, 1, 0 | 1, 1, 1, 0 | 1, 1, 1, 0 | pfd bench |
| preset_settle | at most 5 mV | 0.21 | 1.72 | 1.18 | preset bench |
| preset_leakage | at most 1 nA | 0.59 | 0.47 | 0.89 | preset bench |
| divider_moduli at 1.5 GHz | no miss | 0 | 0 | 0 | mmd bench |
| logic_search, failed checks of the band-edge sweep | none | 0 | | | logic bench |

Figures that no row holds (same CI run): the fitted fixed delay T0 is 774 to 917 ps at tt, 925 to 1013 ps
at ss_hot and 553 to 772 ps at ff_cold over the bands, the unstarved ring runs 3140, 2182 and 4382 MHz, and
Kvco is 323 to 395 MHz/V at tt, 283 to 363 at ss_hot and 400 to 465 at ff_cold. The unit leg carries 6.39,
9.20 and 12.18 µA at 0.3, 0.5 and 0.7·VDD at tt (vco bench), and α is 1.47 at trim code 4 (cp bench).
signoff/pending lists what is not met or not built.

The planted faults lf_r_tenth (model bench, peaking), search_reversed (logic bench, logic_search) and
starving_narrow (signoff/ring.toml, lvs) were caught in that run. band_legs_swapped was not: it patches
the band lines in cells/ring_stage.sch only, and with the ring simulated as extracted from its drawing the
patched schematic no longer matches the extracted netlist, so every vco run gave no value and no row went
from pass to fail. The patch now plants the slip in the schematic and the drawing alike and the fault builds
the layout and its extraction again; it applied and extracted in a scratch clone, and has not been run
through signoff since.

CI took 78 minutes (4688 s) against 45: build and tests 71 s, signoff/ring.toml 223 s beside
signoff/txpll.toml 4583 s, whose spec phase took 3940 s and fault phase 642 s. The loop bench took 47.3,
49.6 and 44.9 minutes at tt, ss_hot and ff_cold (loop_bench_time and ci_time in signoff/pending).

The tuning curves and the lock transient in doc/plots are from an earlier landing's schematic cells and are
not redrawn yet (written by `python3 -m txpll.plots` from a vco bench log and a loop bench folder).

## Use

The main job runs the closed loop at the typical corner for N = 12 on the built netlists, with progress on
standard error, and prints the lock verdict, the static phase error and the supply power:

    make loop

The whole-loop transistor run feeds each supply pin of txpll (spice/txpll.spice) and the bench's logic load from
vdd through a zero-volt source of its own, and the bench prints the mean power of each beside power_mw. The ring
has one vdd for its five stages, tap buffers and tap dummies, so the transistor run uses a copy of the ring
(extracted, or spice/ring.spice on build/cells) in which every tap buffer and tap dummy device on vdd takes its
drain, source and bulk from a supply of its own (vdd_taps). A device belongs to the taps when it touches a tap
output or a net inside a tap buffer or dummy, and a device line of unknown form, a net of neither side or a ring
without tap devices on vdd stops the bench. power_ring_mw is then the power of the stages (switching pairs,
starving legs and band switches) and power_taps_mw that of the tap buffers and dummies. Should the blocks' sum
miss power_mw by more than 1 %, power_mw is left out, so that its row fails.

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
Yosys and a python3 with its venv module, and the plot of the layout needs KLayout's Python module
(`PYTHON_EXE`). The first target that runs Python makes build/venv from requirements.txt with that python3
(`PYTHON`), and installs the packages again whenever requirements.txt changes. Every Python target runs with
build/venv/bin first on PATH, so that the command benches started by signoff use the same packages.

## Sign-off

The project needs the sign-off command `signoff`, which is installed on the design machines. It runs the
benches of signoff/txpll.toml at the corners of the locked limits and holds each figure to the
specification, with the ring and its cells simulated as extracted from their layout. signoff/ring.toml
holds the drawn ring to zero DRC errors in the kit's deck, an LVS match and the tap spacing of the taps
bench. Only its last line, SIGNOFF PASS, is a sign-off. Until every row is met, the run ends
SIGNOFF OPEN, and signoff/pending lists every row, part and fault that is not met or not built, each with
its reason. CI (.ci/run) builds the netlists, runs the tests and `make signoff` on every configuration in
signoff/, and prints signoff/pending.

CI prints the CPU time (user and system) beside each wall time: of the build and tests, of each
configuration's run, of each bench run (`python3 -m txpll.cpu_time` on the run folders) and of the whole run,
in core-minutes. A command bench prints its own and its children's CPU time as its last line, and a deck
prints ngspice's analysis time with `rusage time` before each `reset` and at its end. ngspice 45 takes that
time from the wall clock and leaves out the loading of the netlist and the kit, so it stands for the deck's
CPU time only while the run has a core to itself. A run that was stopped by its time-out or by an ngspice error
prints no time, and the listing names it with its reason; the listing reports and gates nothing.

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
