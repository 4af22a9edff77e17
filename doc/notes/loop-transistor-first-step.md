# Loop: the transistor runs' first time step

With the redesigned bias the whole transistor loop finds its operating point only by source stepping. In the
CI run of 358d8d5 the transistor run at tt and the settled run at ff_cold then stopped at their first time
step ("timestep too small" at 2e-14 s). One Tohm from every node to ground (`.option rshunt=1e12`) let the
transistor deck at tt through its first 2 ns by hand, but in the next signoff sim of the loop bench at tt
(1a348c7) the probe run stopped the same way at 1e-14 s, at the detector's node upg_b.

The operating point itself was clean. At time 0 and 1e-14 s the detector's flip-flops sat at their reset
state, every logic node within 0.2 µV of a rail, and the bias lines at their lock values, so no latch was
left at a balance point. The failure followed the linear solver. Runs of the probe deck at tt (the first in
signoff sim, the others by hand and cut to 2 ns):

| solver | rshunt | other change | first step |
|---|---|---|---|
| KLU | 1e12 | none | failed |
| KLU | none | none | ran |
| KLU | 1e12 | bias .nodeset | ran |
| KLU | none | bias .nodeset | failed |
| KLU | 1e12 | detector .nodeset | failed |
| KLU | none | bias and detector .nodeset | failed |
| KLU | 1e12 | method=gear | failed |
| KLU | 1e12 | itl4=100 | failed |
| default | 1e12 | none | ran |
| default | 1e12 | detector .nodeset | ran |

The transistor decks (probe, transistor and settled runs) now use the default solver with the shunt. The
settling runs with the event-driven oscillator keep KLU, which saves about 9 % of their CPU time.
