# Loop model: the half-cycle delay overstates the detector lag

The s-domain loop with C2 and a half-cycle delay exp(-sT/2) gives the design point of the architecture: 2.60 MHz closed-loop bandwidth, 1.11 dB peaking, 67.2° phase margin at a 1.73 MHz crossover. The behavioural loop (an ngspice deck of ideal blocks, since removed because the sampled model replaced it, tt, 200 ps reference phase step) gives 2.37 MHz and 1.06 dB, and its step response differs from that of the delayed s-domain loop by up to 15.7 % of the step. Most of the difference lies in the first reference cycles, where the delayed model responds later.

The pump delivers the charge of each phase error in one pulse of a few hundred picoseconds at the reference edge, which is close to impulse sampling. The factor exp(-sT/2) stands for a zero-order hold that spreads the charge over the whole period, and it takes 6.2° off the phase margin at the crossover. Without the delay the s-domain loop gives 2.25 MHz, 1.02 dB and 73.4°. The sampled loop lies between the two forms, nearer the one without delay.

A linear loop that puts the pump charge on C2 at each reference edge and then evolves continuously gives 2.37 MHz and 1.05 dB, and it matches the behavioural step within 0.15 % of the step. A sinusoidal reference phase modulation of 200 ps in the same deck (run in build/runs/beh, tt) gives -3.01 dB at fb at 2.37 MHz and +0.46 dB at 1 MHz, which confirms the bandwidth taken from the step. The model should use the sampled form. With the delayed form, the phase-step agreement between model and loop starts 16 % apart, which leaves little room under the 20 % limit of agree_phase_step for the transistor circuits' own differences.

The loop itself remains inside its budget of 2.0 to 3.3 MHz and 1.8 dB peaking.
