# Loop: the divider's start in the transistor runs

With the tap input cell's longer nmos and the wider output buffer stage, the loop bench's probe run found no
operating point at tt and at ss_hot in the CI run of bb49cb1: gmin stepping and source stepping failed, and
ngspice's transient operating point stopped with a time step too small, so the bench printed no lock, phase
error, power or agreement figure there. ff_cold ran.

The cause is the one found in the duty bench (doc note duty-bench-start). While the divider's clock stands
still, the TSPC stages of div_tspc and div23 hold nodes that no device drives, so their solution rests on
leakage, and a small change of tap0's level in the operating point decides whether source stepping gets
through. Hand runs of the probe deck that the CI run wrote at tt:

| circuit | operating point |
|---|---|
| as written | gmin and source stepping failed, transient operating point failed |
| bias nodes guessed with .nodeset | the same |
| ring nodes guessed at 0.6 V, with or without the bias guess or gmin stepping | transient operating point still running after 3 minutes |
| divider supply at 0 V in the operating point | dynamic gmin stepping, in seconds |

The transistor runs (probe, transistor and settled) now hold the divider's supply at 0 V in the operating point
and raise it to VDD between 10 and 210 ps, so the divider powers up while the ring starts, as in the duty
bench. Every transistor run starts the same way, so the probe's fb edges still place the reference of the
runs that follow. The divider's first edges come within 11 ns and are not used, and its power is taken in lock.
The probe deck at tt with this start reached its operating point by dynamic gmin stepping and gave fb rises 20.16 ns apart from the third on, and the one at ss_hot by source stepping (hand runs).
