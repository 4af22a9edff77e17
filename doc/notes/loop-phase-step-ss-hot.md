# Loop: phase-step agreement at ss_hot

With the bias whose cascode gates follow the lines, the release from the preset locks at every corner, but
agree_phase_step is 30.30 % at ss_hot against 20 % (CI run of 45c753d, and a signoff sim of the loop bench
at ss_hot on the same cells), while tt gives 3.86 % and ff_cold 3.71 %. The former bias gave 6.12 % at ss_hot.

At ss_hot the loop locks on band 6 with vctrl at 0.492 V, and the preset releases it from 0.57 V. The first
error after the release, less the static error, is 1984 ps, and it sets the scale of the figure. The release
swings vctrl down to 0.47 V before it settles. The model's response, with the bench's own pump current, filter,
Kvco at the lock point and bias pole, against the measured error (ps):

| cycle | measured | model |
|---|---|---|
| 0 | 1984 | 1984 |
| 3 | -1003 | -1009 |
| 9 | -4272 | -4084 |
| 18 | -5215 | -4733 |
| 30 | -4192 | -3578 |
| 55 | -1738 | -1518 |
| 85 | -511 | -508 |
| 145 | -40 | -56 |

The two agree for the first cycles, differ by up to 640 ps while the error is largest and vctrl furthest from the
lock point, and meet again by cycle 85, so the difference lies in the large swing. There the pump current and Kvco move
with vctrl, and the model holds both at their lock-point values. This is not yet confirmed by a run, for
example a model with the pump current and Kvco taken along the tuning table. The row stays in signoff/pending.
