# Model: the held loop overstates the bandwidth

The continuous loop with a half-cycle delay for the detector's sampling gives 2.42 MHz of closed-loop bandwidth at the design point without a bias pole (Icp·Kvco/N = 470 A·Hz/V, 22 kΩ, 24 pF, 0.5 pF), and 2.13 MHz without the delay. The loop bench's behavioural run had already shown that the detector acts as an impulse sampler (the pump pulse is a few hundred picoseconds) and that the delayed form starts up to 16 % of a phase step away from it.

The model therefore takes its bandwidth, peaking and step responses from the sampled loop. The pump charge lands on C2 at each reference edge, and filter, bias pole and oscillator evolve freely to the next edge, as a 4 by 4 state matrix propagated over one period. Its closed loop from reference phase to output phase over N is evaluated on the unit circle up to half the reference frequency. At the same design point it gives 2.22 MHz and 1.09 dB, between the two continuous forms. The phase margin is still that of the continuous form with the half-cycle hold (67.4° at that point), which is the lower of the two.
