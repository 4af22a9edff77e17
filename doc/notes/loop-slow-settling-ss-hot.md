# Closed loop: slow settling at ss_hot

With 120 reference cycles from release to the 0.5 % step and 125 after it, the settling run at ss_hot (loop bench through `signoff sim ... loop --corner ss_hot`, band 3) ended with the phase error at 101.7 ps and still falling, 30 ps apart between the two halves of the last 64 cycles. Neither the lock verdict nor the static phase error row was met, while tt and ff_cold had settled to under 20 ps.

The loop gain at ss_hot is about a third of that at tt: band 3 there has a Kvco near 290 MHz/V and the pump gives 12.6 uA, against about 590 MHz/V and 15.3 uA in band 1 at tt. The phase error therefore decays on the slow tail of the filter zero, and the run was simply too short. This is the spread of Icp·Kvco/N that the self-biased legs were meant to remove, which the ring does not yet give (doc note ring-current-gain).

The bench then ran 200 reference cycles before the step and 200 after it, and the same corner ended locked with a phase error of 17.5 ps over the last 32 cycles (hand run of the same settling and transistor runs, with the band and fit of the signoff run). The bench now sizes its runs at each corner from the phase-domain model with the parameters that it measures there. The release run lasts until the model's error stays within 25 ps, plus the 64-cycle lock window and 8 cycles (100 to 220 cycles), and the frequency-step run until the model's response stays within a twentieth of its peak (40 to 120 cycles).

With the event-driven oscillator (signoff sim of the loop bench at ss_hot) the search keeps band 3, 589.9 MHz at VDD/2 against 622.4 MHz for band 4. The lock point lies at 0.616 V, where band 3 flattens, so Kvco is 208 MHz/V, and the model gives 1.32 MHz and 1.39 dB with the measured pump (14.3 uA), filter and bias pole (59.6 MHz). The model sized the release run at 197 cycles. The run locked, settled within 50 ps after 1.98 us, and ended with a static error of 10.6 ps and a cycle-to-cycle scatter of 3.17 ps.
