# Bias: operating point of the redesigned bias

The pump bench at ss_hot found no operating point at 27 °C with the first redesigned bias. Dynamic gmin, true
gmin and source stepping all failed, and ngspice's transient operating point stopped with "timestep too
small" at xbias.enb (`signoff sim signoff/txpll.toml cp --corner ss_hot`). The detector bench failed the same
way at ff_cold in CI. A `.nodeset` of gx, x, cn, cp, vn and vp at their mid-window values let the pump and
duty benches converge. Placed in the cell, the same guess broke the whole transistor loop's first time step,
so it sat in the two decks.

## Where it fails

The detector bench runs several transients in one deck with gminsteps=0. The first finds its point by source
stepping. Every later one starts from the state that the previous run left, source stepping fails there, and
ngspice falls back on its transient operating point. With the first redesigned bias that fallback stopped at
xbias.enb at ff_cold, which is the CI failure (hand run of the bench's first two transients).

| hand run at ff_cold, second transient | source stepping | transient operating point |
|---|---|---|
| first redesigned bias | failed | failed, timestep too small at xbias.enb |
| bias with the cascode gates that follow the lines | failed | found |
| the same, vn and vp from ideal sources in place of the bias | completed | not needed |
| the same, gx held by a source | completed | not needed |
| the same, gf held by a source | failed | found |
| the same, cnr and cpr held by sources | failed | failed |
| the same, 1 or 10 Mohm from gx to vdd | failed | found |
| the same, the nodeset of the pump bench | failed | found |

So the fold that source stepping meets lies in the forcing loop around gx, not in the regulators or the fixed
part, and neither a dc path on gx nor the guess removes it. A supply sweep of the bias alone from 0.3 V to
1.26 V at ff_cold, -40 °C, with vctrl at VDD/2, shows gx and x rising smoothly, so the fold appears only from
the state that a finished transient leaves. The cause is not found.

## Present state

With the cascode gates that follow the lines (doc note loop-slow-tail-bias-filter) the bias alone finds its
point by source stepping at tt, ss and ff at -40, 27 and 125 °C, and by dynamic gmin stepping at ss and ff;
gmin stepping fails at tt at all three temperatures. The benches give:

| bench | operating point | rows |
|---|---|---|
| pfd, ff_cold | source stepping fails after the first transient, the transient operating point finds every one | met, reset_pulse 174.2 ps |
| cp, ss_hot, without the nodeset | gmin stepping fails on 8 of 28, source stepping completes them | met, pump_match -1.99 to -0.12 %, leakage 0.059 nA |

A duty sample by hand (tt with mismatch, seed 7, schematic ring) found every operating point by source stepping
without the guess and gave the same figures as with it (51.77 % at band 0 and 49.85 % at band 7). The pump
and duty benches therefore no longer carry the nodeset, and the detector bench carries none, since the guess
does not help its later transients.

The pump bench needs its guess back. Without it, the CI run of 53fee2a found no operating point for the case
sweeps at -40 °C at tt: gmin and source stepping failed, and ngspice's transient fallback left the lines apart
(ileg 26.2 µA on vp against 32.9 µA on vn), so pump_match read -88.8 to +62.0 %. A `.nodeset` of the forcing
node, the amplifier output, the cascode gates, their trims and the lines at their mid-window values, taken
between the -40 and 27 °C operating points at tt, gives every case at tt, ss_hot and ff_cold its operating
point without the fallback (signoff sim of the pump bench at each corner): pump_match -1.26 to -0.17 %,
-1.06 to -0.08 % and -1.42 to -0.22 %.
