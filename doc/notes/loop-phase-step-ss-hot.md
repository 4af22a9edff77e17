# Loop: phase-step agreement at ss_hot

The row agree_phase_step holds the largest difference between the model and the transistor loop after a
reference phase step to 20 % of the step. The loop bench used to take it from the release from the preset,
compared with the model's phase step of the first error plus the frequency step that the preset's offset
stands for. With the bias whose cascode gates follow the lines that gave 3.86 % at tt, 30.30 % at ss_hot and
3.71 % at ff_cold (CI run of 45c753d). The bench now runs a reference phase step of 2 ns from lock for the
row, and prints the release comparison beside it as release_error_pct.

## The release at ss_hot

At ss_hot the loop locks on band 6 with vctrl at 0.492 V, and the preset releases it from 0.57 V, where the
ring runs at 626.9 MHz, 4.48 % above the target. At tt the release starts 2.29 % below and at ff_cold 1.82 %
above. The first error after the release, less the static error, is 1984 ps and sets the scale of the figure,
but the frequency offset drives the error down to -5228 ps, 2.6 times the scale. The measured error against
the model (ps, release run of the CI folder):

| cycle | measured | model | difference |
|---|---|---|---|
| 0 | 1984 | 1984 | 0 |
| 3 | -1003 | -1020 | 17 |
| 9 | -4272 | -4105 | -167 |
| 18 | -5215 | -4756 | -459 |
| 29 | -4306 | -3705 | -601 |
| 55 | -1738 | -1525 | -213 |
| 85 | -511 | -510 | -1 |
| 145 | -40 | -56 | 16 |

The whole of the measured response runs deeper than the model's, as from a loop gain about 10 % lower. The
offset makes the figure sensitive to that gain. With the model's pump current 5 % and 10 % lower the release
comparison gives 17.4 % and 3.3 %, while a phase step alone moves by 4.4 % for a 9 % change of the gain.

## Cause

Each part of the loop was taken from the release record of the CI folder and compared with what the model
holds, in a scratch script that reproduces the bench's figure (30.28 % against the printed 30.30 %).

The oscillator follows its table. The frequency of every cycle, from the fb periods, lies within 0.14 MHz of
the table at the cycle's mean vn. Against vctrl the local Kvco is about 360 MHz/V near the lock point and
334 MHz/V near the preset, around the 350 MHz/V that the model takes.

The vctrl node carries more than the filter's C2. The slope of vctrl between pulses against the current in R
gives 0.80 pF at ss_hot, 0.68 to 0.70 pF at tt and 0.61 pF at ff_cold, against C2 of 0.584, 0.536 and 0.488 pF
from the filter alone. The rest is the bias input, the pump's output and the wire.

The pump delivers less charge than Icp times the error in the swing. The charge of each cycle, C1 times the
change of vc1 plus the vctrl node's capacitance times the change of vctrl, taken 8 ns after the reference edges,
gives the pump's current per unit of error:

| corner | cycles | error | charge over error | pump bench at the cycle's vctrl |
|---|---|---|---|---|
| ss_hot | 16 to 40 | -3.0 to -5.2 ns (dn) | 8.74 to 8.94 uA | 9.64 to 9.79 uA |
| tt | 4 to 28 | 0.8 to 2.2 ns (up) | 14.44 to 14.49 uA | 14.75 to 14.81 uA |
| ff_cold | 7 to 28 | -0.7 to -1.4 ns (dn) | 17.63 to 17.96 uA | 17.95 to 18.25 uA |

So at ss_hot the pump gives 9 to 10 % less than its dc current throughout the swing, and 2 % less at tt and
ff_cold. The pump bench's curve (up and down current with out at vctrl, 0.30 to 0.70 V at ss_hot) rises by
14.3 uA/V, so the self-biased current alone would make the swing's cycles, whose vctrl at the reference edges
lies above the lock point until about cycle 50, deliver more and not less.

An open-loop run isolates the pump: the settling circuit with fb driven from a source a fixed time from the
reference, started at the lock point's vctrl. At ss_hot fb 0.88 ns ahead gives 8.86 uA of dn charge per unit
error against 9.65 uA from the pump bench at that vctrl (-8.2 %), and fb 1.15 ns behind gives 10.64 uA of up
charge against 9.97 uA (+6.6 %). Both fit a charge of about +0.7 fC in every cycle on top of Icp times the
error. At tt fb 0.89 ns ahead gives 14.6 to 15.2 uA against 14.5 uA. The pump's charge in repeated pulses of a
nanosecond or more is therefore not the pump bench's dc current at ss_hot, and the release at ss_hot, whose
dn pulses run 3 to 5 ns for fifty cycles, is where it shows.

The model was then run with each part in turn, in a sampled loop that integrates the oscillator's phase
between edges. With the model's own parts it gives 29.81 %, and the difference from 30.28 % is its exact
frequency form.

| model of the release at ss_hot | release comparison |
|---|---|
| as in the bench | 30.28 % |
| Kvco along the table in vctrl | 30.95 % |
| Kvco along the table, lock point as calibrated on the bias | 27.64 % |
| Icp along the pump bench's curve at each edge's vctrl | 38.86 % |
| both of the above | 36.49 % |
| C2 of 0.80 pF, the vctrl node's | 28.52 % |
| bias pole at half and at twice its 42.81 MHz | 30.00 and 30.76 % |
| detector pulses between the fb and reference edges, in place of impulses | 28.73 % |
| the oscillator offset form in place of a reference frequency step | 31.04 % |
| the measured charge of each cycle in place of Icp times the error | 10.42 % |
| Icp times 0.9 | 3.71 % |

Only the pump's charge moves the figure to within the row. The tuning table, the vctrl node's capacitance, the
bias pole and the detector's pulse timing each move it by 3 points at most, and the dc pump curve moves it the
wrong way. The divider's delay is a constant of the event-driven divider, so it goes into the static error.

## Phase run

The row speaks of a reference phase step, and the release is mostly a frequency offset, 4.48 % at ss_hot, whose
response the row scales by a step 2.6 times smaller than the excursion. The bench now runs the phase run: it
starts at the lock run's settled state, as the step run does, and moves reference edge 14 and every later one
2 ns earlier, so fb lags by the step at that edge. phase_step_error_pct compares it with the model's phase
step response as a share of the 2 ns step, and release_error_pct prints the release comparison as before.

The phase run, alone on each corner's CI folder (scratch script with the bench's own table, lock run and
block figures):

| corner | phase run after the step | phase_step_error_pct | first error less static |
|---|---|---|---|
| tt | 49 cycles | 2.61 % | 2003.7 ps |
| ss_hot | 63 cycles | 2.31 % | 2008.4 ps |
| ff_cold | 41 cycles | 3.53 % | 2001.9 ps |

`signoff sim signoff/txpll.toml loop --corner ss_hot` on c0eb317, with the same cells as the CI run, gives phase_step_error_pct 2.31 % with phase_static_error_ps 11.30 ps, and
release_error_pct 30.30 %. Every other figure it prints equals the CI run of 45c753d, freq_step_error_pct 2.81 %
among them. The phase run took 4.2 minutes beside the step run, in the slot that the settled transistor run
frees, and ended before the release, so the bench's 13.5 minutes are the release's. tt and ff_cold were not run
as whole benches. Their phase runs above use the same code on the saved folders, and nothing else that they
compute has changed.

The release comparison still differs by 30 % at ss_hot, because the model's pump is Icp times the error. A
model pump that carries the charge of long one-sided pulses needs that charge measured on the pump itself,
which the pump bench does not do.
