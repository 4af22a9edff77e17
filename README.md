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

RESULTS_TABLE

## Use

The main job runs the closed loop at the typical corner for N = 12 on the built netlists, with progress on
standard error, and prints the lock verdict, the static phase error and the supply power:

    make loop

The tests (measurement code, then the schematics' netlists) run with:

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
