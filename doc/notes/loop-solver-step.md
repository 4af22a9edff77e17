# Settling run: a solver step across the fb edge lost a detector edge

With a maximum time step of 0.5 ns and fb taken straight from a steep behavioural edge through 50 ohm and 20 fF, the settling run (tt, hand run of the loop bench) locked towards 0.51 V and then drove vctrl to 0.99 V within 30 ns. The saved waveforms showed fb rising from 0 to 1.16 V in one 0.5 ns step at 680 ns. The detector's fb flip-flop never set, so up stayed high for 33 ns until the next fb edge, and the run later stopped with a time step too small on the reference buffer's output.

The behavioural edge was then given a gentler slope through 1 kOhm and 50 fF, and the maximum step 0.25 ns, and the same run locked with the largest phase error over its last 64 reference cycles at 54 ps. The fault was in the bench's behavioural source, not in the detector, which sees edges of about 60 ps from the real divider. That form still crossed each edge in one step and scattered by tens of picoseconds, and it was replaced by the event-driven oscillator and divider (doc note loop-edge-scatter).

A second fault in the same run came from writing the reference edges with six significant digits. Past 1 us that rounds each edge to 10 ps, and the reference periods read from the detector's input varied between 19.87 and 19.95 ns after the 0.5 % step. The edges are now written with twelve digits.
