# Settling run: detector edges crossed in one solver step

In the noiseless settling run with the fitted oscillator (loop bench, tt), fb − ref scattered by ±25 to 50 ps from one reference cycle to the next, and the delay of refbuf read from the saved waveforms alternated between 389 and 430 ps. Each 60 to 100 ps edge at the detector was crossed in one solver step of about 120 ps, so the crossing time taken by linear interpolation between two points moved with the step, and the detector's flip-flops saw the same error. That scatter alone breaks the 20 % of the frequency-step comparison with the model.

The oscillator was also the wrong shape for the comparison. It was a quadratic through the ring's frequencies at 0.3, 0.5 and 0.7 of VDD, driven from vctrl. At band 1 the quadratic turns over at 0.99 V and gives a negative Kvco above it, and the bias pole between vctrl and the legs was left out of the run.

The settling runs now use an event-driven oscillator and divider. XSPICE d_osc is driven from vn, which carries the gate load of five ring stages of the chosen band and the pump, so the bias pole stays in the run. Its table is f(vn) of the transistor ring at that corner, at seven vctrl points from 0.25 to 0.75 of VDD. It feeds d_fdiv by N and one dac_bridge whose rise and fall times are those of the divider's mod1 node, and the bridge drives the detector's fb input through the kit buffer that is the divider's own output stage. The divider delay (tap0 to mod1, less half the bridge's edge) and the buffer delay come from the same ring runs. Every fb edge then falls on a solver breakpoint, and the maximum step stays at 0.2 ns.

In the first runs of the new form (tt, hand runs of the loop bench) the reference period read at the detector varied by at most 1.3 ps from cycle to cycle with the default tolerances, and by up to 7 ps with reltol = 3e-3, which is therefore not used. The bench prints the largest cycle-to-cycle change of the phase error over the last 32 cycles of the release run (settle_scatter_ps), which must stay under 5 ps. At tt (signoff sim of the loop bench) it was 0.94 ps, and 0.98 ps over the last eight cycles of the lock run, and the model agreed with the release run within 5.95 % of the step and with the frequency step within 4.13 % of its peak. At ss_hot the scatter was 3.17 ps and the agreement 4.61 % and 2.76 %.

At ff_cold (band 0, signoff sim of the loop bench) the scatter was 19.1 ps over the last 32 cycles of the release run and 12.3 ps over the last eight of the lock run, and the error before and after the frequency step wobbles by about 15 ps over some ten cycles. The agreement there was 2.48 % for the release and 15.62 % for the frequency step. The cause of the wobble has not been found, and the 5 ps limit on the scatter is missed at ff_cold.

In a later run at ff_cold (band 1 of the current ring, signoff sim of the loop bench, with KLU and the release run ending at its first passing lock check after 140 cycles) the scatter was 2.25 ps over the last 32 cycles of the release run and 2.01 ps over the last eight of the lock run. The agreement was 14.54 % for the release and 10.25 % for the frequency step. The ring and its band at ff_cold changed between the two runs, so the earlier wobble is still not explained and may return on band 0.
