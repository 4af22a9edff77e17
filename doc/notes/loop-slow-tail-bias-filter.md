# Loop: slow settling tail with the redesigned bias

In the CI run of 358d8d5 (`.ci/run` on a fresh clone) the loop bench's release from the preset did not pass
the lock test at ss_hot within its 240 cycles. The phase error fell from -3614 ps to -102 ps by cycle 180 and
was still -50 ps at cycle 240, so settle_locked and locked were 0, and phase_step_error_pct (32.26) and
freq_step_error_pct (21.80) missed their 20 %. The model predicted 1.66 MHz and 1.09 dB there. At tt the same
release needed 205 cycles (error 31 ps at cycle 150 and 14 ps at the end), and at ff_cold it settled by cycle
100.

Over the tail the loop holds vn, and so the ring's frequency, while vctrl keeps moving: at ss_hot vctrl went
from 0.5034 V at 1 µs to 0.4994 V at 4.7 µs with vn rising from 0.25192 to 0.25220 V, and at tt from 0.6400
to 0.6419 V with vn at 0.29565 V throughout (release.txt of those runs). The gain from vctrl to the leg lines
therefore still changes microseconds after a step. The likely source is the filter of the line cascodes' gate
regulators (6 Mohm and 2 pF, about 12 µs), which the redesign added, with the fixed part's filter
(800 kohm and 3 pF, about 2.4 µs) as the other candidate. The bias bench's vctrl_bandwidth is an ac figure at
one operating point and does not show a slow doublet of small weight. This is not confirmed by a run that
changes either filter.

In the same CI run the whole transistor loop's runs at tt (transistor) and ff_cold (settled) stopped at their
first time step, 2e-14 s, after an operating point that only source stepping found. The same deck at tt ran
its first 2 ns with `.option rshunt=1e12` and stopped at 2e-14 s without it (hand runs), so the transistor
decks now carry that option. The loop bench has not been run through signoff since.
