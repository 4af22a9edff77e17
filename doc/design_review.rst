Design review
=============

The architecture was reviewed before design work by reviewers who had no part in it and who were given only the
specification and the architecture. Each finding below was worked through as a concrete case. The last column names
the test or run that covers it and says whether that test exists now or comes with a later part. Findings
that were raised against the architecture but not confirmed by a simulation are marked as such.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 5 8 30 30 27

   * - Id
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - R1
     - serious
     - The first design point ignored C2 and the detector's sampling delay, and took the pump's unit current
       from a beta multiplier. The loop bandwidth then reached 3.9 to 5.3 MHz at ss_hot and fell to
       1.2 to 1.4 MHz with 2.1 dB of peaking at ff_cold.
     - Self-biased legs. The pump's sources sit on the ring's vn and vp, so Icp is a fixed multiple of the
       leg current and Icp·Kvco/N is a resistor ratio times f_ref for every band and N. The design point was
       recomputed with C2 and the half-cycle delay (2.6 MHz, 1.1 dB).
     - Now: the cp bench prints the pump current against the leg current at -40, 27 and 125 °C, and the
       behavioural loop bench confirms the design point. Later: the model rows bw_min, bw_max and peaking at
       every corner for N = 8 and 12, and agree_phase_step.
   * - R2
     - serious
     - Band overlap fell to 6.9 % or became a gap at ss_hot, because the band step and the band span came
       from different references and the window was an absolute voltage.
     - Every leg-setting voltage is a tap of an rppd string across VDD, and every leg current is such a
       voltage over rppd, so the step-to-span ratio is a resistor ratio. The window is 0.3·VDD to 0.7·VDD and
       the overlap is designed to at least 30 % of the narrower span.
     - Now: the vco bench rows vco_fmin, vco_fmax and band_overlap at every corner on the schematic. Later:
       the same rows on the extracted ring, and the crossings slow-cold and fast-hot at 1.14 V as rows.
   * - R3
     - serious
     - The lock detector sampled one sign of phase error only, so a ring held fast by 1 to 50 % (band
       override above the target, or vctrl pinned after heating) never dropped lock.
     - lockwin also flags dn still high 1 ns after fb. While locked, a running fb count must stay within one
       of 64 per 64-cycle window, and a miss drops lock.
     - Now: the pfd bench with fb leading by 2 and 10 ns and lagging by 2 ns. Later: logic bench cases with
       the ring held 1, 3 and 20 % fast, release from the high preset, and a band override above the target.
   * - R4
     - serious
     - One count of 64 is 1.56 %, while the overlap at ss_hot was about 1.3 counts, so valid targets were
       rejected by both bands in about 13 % of starts, and a target in a gap bounced between two bands.
     - The edge check looks only at the target's side, over 128 cycles, with a one-count guard, and makes at
       most one move. A move that reverses the previous one sets oor.
     - Later: the logic bench sweeping targets across every band edge of the tt and ss_hot band tables in
       0.5 MHz steps, and a case with a gap between two bands.
   * - R5
     - major
     - Driving vctrl, the preset charged C1 through R with a time constant of 480 ns, so counts were read 25
       to 60 mV inward, and the bias had 32 cycles to start against a 1 µs budget.
     - The filter brings out vc1 and the preset drives it through at most 2 kΩ from reset. The bias waits
       64 cycles.
     - Now: the preset bench with the filter at every corner, wcs passives included. Later: a logic bench
       case with the bias starting at 1.0 µs.
   * - R6
     - serious
     - The jitter budget had no margin. The ring's share through the real loop reached 8.0 to 11.3 ps, and
       noise on the band-leg bias lines bypassed the loop filter.
     - The ring is budgeted at -97 dBc/Hz at 1 MHz, the fixed part of the leg bias is filtered below
       100 kHz with a start-up bypass, and the bias lines get their own 3 ps budget line.
     - Later: the model's jitter row by source at ss_hot, N = 12, lowest Kvco, and .noise of the bias block
       with and without the filter.
   * - R7
     - minor
     - Unequal tap loads (1, 1, 2, 2 and 2 units) gave about 20 ps of tap skew at ss_hot.
     - Every tap carries one divider-input replica and one outbuf-input replica, and the real input replaces
       its replica on the two used taps.
     - Now: the vco bench prints the five tap-to-tap delays at every corner, and the duty bench.
   * - R8
     - minor
     - The CI run was estimated at 254 core-minutes, with the loop bench repeating the model's block benches.
     - The loop bench measures only what it needs, the duty bench runs 30 cycles, and the loop bench sets
       its own time limit.
     - Now: the wall time of each bench from a clean-clone CI run, given with each landing.

Second review of the architecture
---------------------------------

These cases were found by reading the architecture and the specification. Each was then run in the shortest
simulation that shows it.

.. list-table::
   :header-rows: 1
   :widths: 5 8 30 30 27

   * - Id
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - Q1
     - serious
     - The band search leaves no room for the ring to drift with temperature after lock. A search at -40 °C
       that accepts a band reaching the target only near 0.7·VDD leaves about 3.5 % of frequency to the
       pump's compliance, and a drift of 0.03 %/K would need 5 % on the way to 125 °C.
     - Still open. A hand run of the oscillator bench at tt with vctrl fixed showed the ring slowing by
       0.065 to 0.15 %/K at a fixed band (11 to 25 % from -40 to 125 °C), four to five times the drift in
       the case. The band search's edge check moves to guard taps at 0.35·VDD and 0.65·VDD, and the ring
       and bias need a temperature term before a guard of a few percent can cover the drift.
     - Later: a model case that locks at each temperature extreme and moves to the other, and a drift
       figure in the oscillator bench. Listed in signoff/pending as ring_drift.
   * - Q2
     - serious
     - The peaking row ignored the lag between vctrl and the ring's frequency through the bias block and the
       vn and vp gate lines. A 7 MHz pole there raises typical peaking from 1.1 to about 1.5 dB, and a
       corner at 1.8 dB to about 2.2 dB.
     - Fixed. The vctrl share of the leg current is forced by an amplifier with its own fast path, and the
       bias bench measures the bandwidth from vctrl to vn and vp with the gate load of the whole ring and
       the pump: 54 MHz at ss_hot, 67 MHz at tt and 79 MHz at ff_cold on the schematic. The model will
       take the measured pole.
     - Now: the row vctrl_bandwidth (at least 30 MHz at every corner, bias bench). Later: the pole in the
       model's bandwidth and peaking rows.

Review of the changed architecture
----------------------------------

The first landing changed the architecture in seven places: a minimum bandwidth from vctrl to the ring's frequency,
a drift budget with guard taps for the band search, the tap assignment, the unit legs and the pump's
sources, one preset string per cell, a held lockwin, and the start of the closed-loop bench. One reviewer
who had no part in the changes was given the specification, the architecture and the changes, and worked cases
through them by arithmetic and a linear loop calculation. Nothing in this table was simulated by the
reviewer.

.. list-table::
   :header-rows: 1
   :widths: 5 8 30 30 27

   * - Id
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - P1
     - major
     - Released from vc1 = VDD/2, the ring can be 7.5 % off its target, so fb slips by up to 1.5 ns a
       reference cycle and the 2 ns error holds only at the instant of release. The run is a frequency
       acquisition, and gives no clean phase step for the model comparison.
     - The loop bench prints the band's frequency at the preset, so the acquisition is visible. A clean
       2 ns reference phase step after settling comes with the model comparison.
     - Now: the loop bench (band_mhz, locked). Later: agree_phase_step.
   * - P2
     - major
     - After the 0.5 % reference step the peak lag reaches 0.48 ns at -20 % loop gain, which can exceed
       the lockwin threshold (1 ns less the reset pulse and set-up) for five or six samples. Four dirty
       samples drop lock and restart the search.
     - The lockwin delay is bounded so that the threshold stays at 0.7 ns or more at every corner, or the
       logic's dirty count is raised. The bench's own lock verdict is unaffected.
     - Now: the pfd bench prints the window at every corner. Later: a logic bench case with a 0.5 % step.
   * - P3
     - major
     - The drift row at fixed vctrl misses supply moves. Locked at 1.26 V on the upper guard tap
       (0.819 V), a fall to 1.14 V leaves the window's top at 0.798 V, and 3 % drift needs 0.895 V, 55 mV
       beyond the pump's compliance.
     - The drift figure is stated as the vctrl needed to hold a lock taken at each guard tap at each
       temperature and supply extreme, and it must stay within 0.3 V to VDD - 0.3 V.
     - Later: a model case that locks at each extreme and moves to the other, fed by the oscillator bench.
   * - P4
     - minor
     - A 35 % overlap leaves 1.8 to 2.0 counts of guarded overlap at a 18 to 20 % span, short of two counts.
     - Overlap is designed to 40 %, and a vco bench figure gives the guarded overlap at the guard taps.
     - Now: band_overlap. Later: the guarded-overlap figure with the guard taps.
   * - P5
     - minor
     - A 30 MHz pole in the bias path moves the closed-loop bandwidth from 2.00 to 3.26 MHz to about
       2.13 to 3.59 MHz (3.70 MHz with two poles), although peaking rises only 0.05 to 0.07 dB.
     - Either the bias path is made faster than 80 MHz or Icp·Kvco/N is set near 460 A·Hz/V. The choice
       is made from the measured pole.
     - Now: the bias bench's vctrl_bw_mhz. Later: bw_max in the model.
   * - P6
     - minor
     - alpha = 1.2 units with a trim step of 0.075 units needs fractional fingers, which break the
       ratio tracking over corners, and the trim range is -25 to +19 % rather than ±25 %.
     - The pump's mirror is built from whole fingers.
     - Now: the cp bench prints alpha at -40, 27 and 125 °C.
   * - P7
     - minor
     - Out of lock the held lockwin changes at any phase of the logic's clock and can go metastable.
     - A two-flop synchroniser in the logic, lockwin declared asynchronous in the flow script, and a logic
       bench case with lockwin changing at random phase.
     - Later: the logic bench and the flow.
   * - P8
     - minor
     - The fixed part of the leg voltage is filtered with a time constant of 1.6 µs or more, while the
       first count window opens after 1.28 µs and needs I_leg within about 0.2 %.
     - A bias bench figure gives the fixed part's error at 1.28 µs from all-zero nodes, and the model's
       start-up uses the measured tail.
     - Now: the bias bench's start-up time. Later: the 0.2 % figure and the model's start-up.

The reviewer found sound: the tap assignment, the pump arithmetic (1e-5 A/V gives 500 A·Hz/V), the down
sink's tracking of the leg current through the replica, the 2 kΩ preset drive with one string per cell
(settling in under 190 ns against 320 ns), the two-sidedness of the held lockwin, and the lock-time budget.
Not checked by the reviewer: device headroom at ss_hot and 1.14 V, the bias block's power with a 30 MHz
path, the noise of the fast vctrl share, preset switch leakage and the loop bench's CPU time.

Review after the first transistor loop
--------------------------------------

The first transistor loop locked at every corner, but its ring ran a period of T0 + K/(m·I_leg) with a fixed
part T0 of about 1 ns, so the share of the period that the leg current sets, s = 1 - f·T0, was 0.53 at band 0
and 0.13 at band 7. The invariant then reads Icp·Kvco/N = α·β·s·f_ref/R_s and the loop gain follows s. The
revised architecture was given, with the specification alone, to one reviewer who had no part in it, and one number
of the review was checked with a short transient on the kit's models before it became a requirement. The
findings below were worked as concrete cases. The rows after them are faults that the first landing's own
runs and tests showed.

.. list-table::
   :header-rows: 1
   :widths: 5 8 30 30 27

   * - Id
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - R9
     - serious
     - A search at -40 °C that kept the lower bracketing band could lock at 0.699·VDD (N = 8, band 0,
       process 4 % slow). After 6.6 % of drift on the way to 125 °C the loop needed 0.822·VDD, outside the
       window and the pump's compliance, and would drop lock in traffic. With 25 % spans even the nearer
       band reached 0.78·VDD.
     - The search keeps the nearer of the two bracketing bands, both counted at VDD/2. Bands span about
       35 % on a base of 6 units (range 3.09, overlap 61 %), and α is scaled to keep Icp·Kvco/N.
     - The drift row (band picked at one temperature end, target held at the other, 400 and 600 MHz, every
       corner), and the logic bench's cases that search on the -40 °C table and run on the 125 °C table, and
       the reverse.
   * - R10
     - major
     - An unstarved ring four times faster than the lock point gives s = 0.75, not 0.8, and T0's share of the
       drift alone, (1 - s)·0.15 %/K, used most of the 0.04 %/K budget. Asking for s at every reachable
       point (band 7 overridden at 0.7·VDD) would have needed a 5.9 GHz ring.
     - Replaced by R18, because the process cannot give it.
     - The vco bench prints T0 and s for every band at every corner.
   * - R11
     - major
     - The planted fault "pump biased from the fixed reference" moved Icp·Kvco/N by only -11 to +10 % at the
       lock points, so the bandwidth stayed at 2.3 to 3.2 MHz and no row failed.
     - The fault became the filter's zero resistor drawn at a tenth of its length (2.2 kΩ), about 15 dB of
       peaking. The model reads R, C1 and C2 from the filter's netlist.
     - A fault entry on the peaking row.
   * - R12
     - major
     - Setting the band by a current ratio in the bias made vn and vp band-scaled and the pump with them
       (bandwidth 1.9 to 4.45 MHz), and switching the legs at their gates kept the diffusion that the ring
       row forbade.
     - Parallel starving legs are switched inside each stage, vn and vp stay unit lines shared with the pump,
       and the switches' diffusion is counted in T0.
     - The vco bench's s and Kvco figures, and the model rows bw_min and bw_max.
   * - R13
     - major
     - An event-driven oscillator fed from vctrl leaves the bias pole out of both the settling run and the
       model (bandwidth 8 to 10 % low in both), a three-point table misses the local Kvco by 3 to 4 %, and a
       1 ns step adds about 5 % to the first correction.
     - d_osc is driven from vn with the ring's gate load, its table has at least five points measured on the
       transistor ring, the maximum step is 0.2 ns, the divider's delay comes from its bench, and the model
       includes the measured bias pole.
     - agree_phase_step and agree_freq_step, and the transistor run's first correction against the model's.
   * - R14
     - major
     - The jitter budget held only at typical loop gain. The 22 kΩ resistor alone gave 1.5 to 2.2 ps against
       a 1 ps line, no 1/f³ corner was bounded (12 ps fails with a 1.5 MHz corner), and a 100 µA gate line
       gives about 5 ps against its 3 ps.
     - Budget restated: ring 7.4 ps, gate lines 3 ps at about 250 µA a line, pump and filter 2.2 ps, divider
       and detector 2 ps, reference 1 ps, 8.6 ps in all and 9.9 ps with a 0.5 MHz 1/f³ corner.
     - The model's jitter row by source at every corner, and the bias bench's .noise of the gate lines.
   * - R15
     - minor
     - The bandwidth budget left out the bias pole: 3.57 MHz at +20 % loop gain against a 3.3 MHz budget.
     - The pole is in the design point and Icp·Kvco/N is centred at 470 A·Hz/V, budget 2.0 to 3.6 MHz.
     - bw_max at every corner.
   * - R16
     - minor
     - A trim "±25 % symmetric about code 4" cannot come from eight equal steps.
     - The trim runs from -25 % to +18.75 % in 6.25 % steps, code 4 at the centre.
     - The cp bench prints α at every code.
   * - R17
     - minor
     - The loop bench had 20 minutes in one place and 15 in another.
     - 15 minutes a corner.
     - The wall time of every bench run, printed by CI.
   * - R18
     - serious
     - s of 0.8 at 600 MHz needs an unstarved ring of 3 GHz at ss_hot, more than twice what the process
       gives with these loads (a bare ring of minimum-length inverters ran 1.93 GHz at tt and 1.36 GHz at
       ss_hot on the kit's models), so R10 could not be met and the drift budget rested on it. At s = 0.5
       T0 alone drifts 0.075 %/K.
     - The requirement is the spread of s over the lock points: at least 0.5, and at most 1.6 from largest
       to smallest, so Icp·Kvco/N stays within ±23 %, with T0 as small as the process allows. R_s is a
       series mix of rppd and rhigh whose temperature coefficient cancels T0's slowing, and the filter's R
       uses the same mix.
     - The vco bench's T0 and s figures, bw_min and bw_max, and the drift row.
   * - F1
     - serious
     - The first ring's fixed delay was about 1 ns: the switching pair and every load at 0.26 µm, 84 µm of
       band-switch diffusion on the PMOS source node, and a switching PMOS only 1.33 times the NMOS. At band 7
       and 12 µA a stage's source node peaked at 0.11 V, so the starving legs sat in triode and never acted
       as current sources.
     - The stage, the tap buffer and the band legs were redrawn for the smallest fixed delay (see R18).
     - The vco bench's T0, s and unstarved-frequency figures at every corner.
   * - F2
     - major
     - At vctrl = 0.84 V and 125 °C the bias's V-to-I node reached only 0.770 V (9 % low), because its two
       input devices carried 85 µA with 0.3·VDD of headroom.
     - The V-to-I stage was given headroom over the whole window at 1.14 V and 125 °C.
     - The bias bench's linearity figure at -40 and 125 °C and 1.14 V.
   * - F3
     - major
     - leg_match was measured with both legs' drains at VDD/2, where it read 0.45 %; with the drains where
       the ring holds them it read +7.6 %.
     - The bias bench measures the legs with their drains at the ring's own source-node voltages.
     - The row leg_match.
   * - F4
     - major
     - The cp bench printed the worst mismatch as a running maximum that started at 0, so a pump with up and
       down swapped printed 0 % and passed pump_match.
     - The bench prints the signed mismatch of each case and the row bounds it on both sides.
     - The row pump_match.
   * - F5
     - serious
     - In the noiseless settling run fb - ref scattered by ±25 to 50 ps from cycle to cycle, and refbuf's
       delay alternated between 389 and 430 ps, because each 60 to 100 ps edge was crossed in one step of
       about 120 ps. That scatter alone breaks the 20 % of agree_freq_step.
     - The oscillator and divider of the settling run are event-driven, so every fb edge falls on a solver
       breakpoint, and the maximum step is 0.2 ns.
     - The loop bench prints the settled run's cycle-to-cycle scatter (under 5 ps).
   * - F6
     - major
     - Tests that could not fail: the filter-charge tests compared coulombs with pytest's default absolute
       tolerance of 1e-12, a thousand times the charge checked, and passed with the sign reversed or C2
       dropped. The phase error and thresholds of the lock figures, and the garbled cycle of the duty
       measurement, had no test that caught a change, and the phase margin read 276.9° for a loop whose
       margin is -83°.
     - Each test compares with a relative tolerance that a factor of 2 or a swapped sign breaks, and a
       function given bad input raises.
     - tests/test_measure.py and tests/test_model.py, run by make test.

Review of the sliced ring
-------------------------

The redesign of the ring changed the architecture in six places: the band code switches whole slices (a
switching pair with its own starving legs), the unit leg grew to NMOS 8 µm / 0.5 µm and PMOS 24 µm / 0.5 µm at
about 17 µA, the ring runs faster when hot at a fixed leg current (the first ring ran slower), so R_s and the
filter's R became a mix of rppd and rsil, whose leg current falls with temperature, the bias's replicas hold
their drains at the ring's source-node voltages, and α and the power budget moved with the unit. One reviewer
who had no part in the change was given the specification, the architecture and the change, and worked the
cases below by arithmetic, a loop calculation and three short transistor runs at tt.

.. list-table::
   :header-rows: 1
   :widths: 5 8 30 30 27

   * - Id
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - T1
     - serious
     - α = 1.88 had been taken from the smaller unit's leg-current slope. With the new unit R_s is about
       46.5 kΩ a unit, so Icp·Kvco/N came to 1213 A·Hz/V instead of 470 and the bandwidth to about 8 MHz,
       6 MHz even at the lowest trim.
     - α rescaled for the new unit, and again when the leg current was lowered for the range: 0.78 at code 4.
     - The cp bench prints α at every code; the model rows bw_min, bw_max and peaking.
   * - T2
     - major
     - No single rppd and rsil mix holds 0.04 %/K at band 0 and band 7 together, because s differs between
       them (about 0.87 and 0.55 to 0.66). The middle mix leaves band 7 at +0.11 %/K, 17.8 % over 165 K,
       against about 16.6 % of room below the middle of the window.
     - R_s was first made about 80 % rsil (-0.24 %/K), which broke vco_fmin at ff_cold (D2), and is now about
       29 % rsil (-0.10 %/K). What is left is judged by the drift rows, which stay open.
     - The drift row (band picked at one temperature end, target held at the other, at every corner), and the
       logic bench's cases that search on the -40 °C table and run on the 125 °C table.
   * - T3
     - major
     - With the leg current falling when hot, the range at ss_hot was quoted at a current the bias cannot make
       there (30 µA). At the corner's own window currents band 7 at 0.7·VDD was estimated at 694 to 782 MHz,
       against the 750 MHz that keeps the extraction margin.
     - The vco bench runs the real bias at every corner, so the range is measured at the corner's own currents.
     - The rows vco_fmax and the ring's own range rows at ss_hot.
   * - T4
     - major
     - Band 7 at 0.7·VDD reaches at least 1.30 GHz at ff_cold, so the divider must work to about 1.56 GHz and
       the fb counter to about 163 MHz, and band 0 at 0.3·VDD may sit at 385 to 392 MHz there.
     - The mmd bench runs at 1.2 times the ring's highest frequency, and the fb-domain clock of the logic's
       flow takes the new figure.
     - The mmd bench's divider_moduli row, vco_fmin at ff_cold; the flow's fb-domain slack comes with the flow.
   * - T5
     - major
     - The legs' own channel noise at 10 µA a unit gives about -96.7 dBc/Hz at 1 MHz at 608 MHz, the whole
       ring line of the jitter budget.
     - The unit was widened (switching pair three times, legs twice) and its current raised to about 17 µA.
     - The model's jitter row by source at every corner.
   * - T6
     - minor
     - A unit leg's current moves 12 % between a drain at 0.095 V and 0.13 V, so replicas held at VDD/12 and
       pump sources with their drains at the output let α drift by ±13 % over the window.
     - The replicas hold their drains near the ring's measured mean source-node voltages (0.1 V from each
       rail), and the pump's sources are matched to the replica by its amplifier.
     - The bias bench's leg_match at the ring's drains; the cp bench's α over the window.
   * - T7
     - minor
     - The power budget was stale: the gate lines draw 2 × I_line and the ring core cannot reach 1.3 mW at
       600 MHz with these currents.
     - The power budget is restated from the transistor loop's measured supply power.
     - The row power (transistor loop).

Faults found while building the third revision
----------------------------------------------

These were found by the block benches, the model and the logic bench while the sliced ring, the new bias, the
model and the logic were built. Each was run in the bench named in the last column.

.. list-table::
   :header-rows: 1
   :widths: 5 8 30 30 27

   * - Id
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - D1
     - serious
     - Band legs added behind one minimum-length switching pair stayed in triode, so band 7 ran only 11 % above
       band 0 at 5 µA a unit.
     - Band slices, each with its own switching pair and legs.
     - The vco bench's T0 and s for every band.
   * - D2
     - serious
     - At a fixed leg current the sliced ring runs faster when hot (+0.09 to +0.27 %/K), and a leg current
       falling by 0.24 %/K put band 0 at 0.3·VDD at 549 MHz at ff_cold, breaking vco_fmin.
     - The leg current falls by about 0.10 %/K (R_s about 29 % rsil), the most that the range allows. The
       drift rows stay open with their figures.
     - The drift bench (rows ring_drift and drift) and the vco bench.
   * - D3
     - major
     - Bands spanning 35 % cannot absorb the leg current's spread over the corners.
     - Bands span about 50 % of their middle frequency with a window ratio of 1.9; α is rescaled to 0.78.
     - The vco bench's Kvco and s_lock figures, and the model's bandwidth rows.
   * - D4
     - major
     - With the ff process at 1.26 V and 125 °C band 0 ran slower hot than cold, and the drift search lost the
       ring at one step.
     - None yet.
     - The drift bench at ff_cold; listed in signoff/pending.
   * - D5
     - serious
     - The bias's V-to-I node reached 0.770 V for vctrl = 0.84 V at 125 °C and 1.14 V (9 % low), because its
       input device ran out of headroom at 85 µA.
     - The input device was widened for about 60 µA and the load mirror widened so the input stays saturated.
     - The row leg_linearity at -40 and 125 °C and 1.14 V, every corner.
   * - D6
     - serious
     - With the replicas' drains at VDD/2 the legs matched, but at the ring's own source-node voltages the
       mismatch was +5.4 to +20.8 %.
     - Every replica is cascoded, with its drain regulated to VDD/12 or 11·VDD/12.
     - The row leg_match at both window ends and VDD/2.
   * - D7
     - serious
     - The bias loop oscillated at 110 MHz, and then peaked by 20 dB with a Miller capacitor whose current the
       next device copied.
     - A small series resistor and the dominant pole on the amplifier's output.
     - The row vctrl_bandwidth.
   * - D8
     - serious
     - The bias had a second stable state with every line off at ff_cold.
     - A 0.6 µA sink pulls the NMOS regulation node low while the lines are off.
     - The row bias_start at ff_cold.
   * - D9
     - minor
     - Trim legs built from single devices gave a 5.1 % step.
     - Sixteen equal fingers (twelve base, trim legs of four, two and one).
     - The cp bench's α at every code.
   * - D10
     - serious
     - The search never counts band 0. With every trial fast it kept band 1, failed that band's lower edge,
       moved to band 0 and checked band 0's upper edge, so a target 0.5 to 10 % below band 0 locked at
       0.299·VDD instead of raising oor.
     - After a move the edge facing the old band is checked only if the new band was counted, and otherwise
       its lower edge.
     - The logic bench's sweep at band 0's lower edge for N = 8, and the case with a target below band 0.
   * - D11
     - major
     - A band searched at -40 °C on the ss table could not hold lock at 125 °C for N = 11 and 12, because vctrl
       passed 0.7·VDD (band tables of the first ring).
     - The sliced ring and the bias's temperature term; the tables are regenerated from the ring in the tree.
     - The logic bench's cases that search on one temperature's table and run on the other's.
   * - D12
     - serious
     - The loop with a half-cycle delay overstates the bandwidth (2.42 against 2.22 MHz at the design point)
       and starts up to 16 % of a phase step away from the sampled loop.
     - Bandwidth, peaking and the step responses come from the sampled loop, the margin from the held form.
     - tests/test_model.py and agree_phase_step.
   * - D13
     - major
     - The band table was read 2 to 6 edges after start-up, while the ring on the new bias settled 11 % slower
       after 16 ns, so lock points were misplaced.
     - Each point waits 22 ns and the charge kicks start at 26 ns.
     - The model bench at every corner.
   * - D14
     - major
     - Noise on the bias lines dominates the jitter estimate, far above its 3 ps line of the budget.
     - None yet.
     - The model's jitter row by source (model.rj_bias_lines_ps) at every corner.
   * - D15
     - serious
     - The settled transistor run starts about 0.5 % off frequency, because the oscillator's table is linear
       between points 0.1·VDD apart and the transistor runs take coarser steps, so the mean of its last cycles
       read 306 ps at ff_cold while the settling runs held -3 to +11 ps.
     - phase_error is the error at which the pump puts no net charge on the filter, the zero of a line fitted to
       each settled cycle's charge against its error; the fit fails on too few cycles, too small a span, a
       falling charge or a residual over 20 ps. The mean of the last cycles is still printed.
     - The row phase_error at every corner, and tests/test_loop_bench.py.
   * - D16
     - major
     - CI took 97 minutes on 8 cores against 45. The loop bench took 37 minutes a corner against 15, most of it
       in the release run (140 cycles at about 13 s a cycle at ff_cold); the duty bench's 60 samples, the model
       bench and its planted fault came next.
     - Paused runs that end once settled or locked, the model's block runs from one pool, shorter detector,
       divider and duty runs, and source stepping where gmin stepping failed. CI then took 87 minutes, with the
       loop bench at 48 to 55 minutes a corner. A second round held the loop's still ring stages and clock
       pins as multiplied instances, ran the release at a 0.5 ns step, swept the pump's cases from the last
       solution, clocked the divider's modulus runs from a source with no breakpoints, ran duty band 0 once
       at a fixed step and dropped the idle pump from the model's kick runs. CI then took 81 minutes and 548
       minutes of CPU time, with the loop bench at 44 to 51 minutes a corner. A third round ran the ring points
       and duty from source stepping first, shortened the band-point and duty runs, multiplied the ring load of
       the detector runs, dropped the vco and drift runs' reloads and started the release ahead of the table.
       CI then took 76 minutes and 522 minutes of CPU time, with the loop bench at 44 to 47 minutes a corner.
       The release run at ss_hot alone needs about 30 minutes of CPU time, so neither budget can be met by
       faster runs of the same simulations.
     - The time of every bench run that .ci/run prints; loop_bench_time and ci_time in signoff/pending.
   * - D17
     - minor
     - The planted reversed search comparison could not be caught, because logic_bench already missed on its
       drift and override cases and a row that fails without the fault cannot turn from pass to fail.
     - The logic bench also prints the failed checks of its band-edge sweep alone, which the row logic_search
       holds at zero. The reversed comparison raised them from 0 to 872 (signoff sim of the logic bench on a
       patched copy), and logic_bench from 4 to 906.
     - The fault search_reversed, and tests/test_logic_bench.py.
   * - D18
     - serious
     - The detector bench's fb-leading window cases started with ref's edge first, so the detector settled
       with the reference leading by 18 and 10 ns, and lockwin_fb_leading and lockwin_fb_far_leading were met
       through the flop that flags ref leading. The flop that must flag fb leading was never asked to flag.
     - ref's first edge moves 20 ns later in the window cases, so that the leading input's edge comes first,
       and each case prints the widths of its second up and dn pulses (lead2 at tt: 2255 ps of dn against
       268 ps of up).
     - The lockwin rows at every corner. The deck has no known-answer test on an ideal detector
       (pfd_deck_tests in signoff/pending).
   * - D19
     - serious
     - The model's band table read 4 of its 80 points up to 0.87 % low at tt and ff_cold, because ngspice's
       measure of the first crossing after a time puts it too early when an edge starts within one time step
       of that time, so three periods read up to one step long.
     - Each band point writes its tap0 record and the frequency is taken from its crossings in Python.
     - tests/test_model.py and the model bench at every corner.
   * - D20
     - major
     - A CI run ended SIGNOFF FAIL with logic_search failed, so search_reversed could catch nothing. The logic
       bench had taken 502 s of its 600 s time-out in the run before, beside the loop and model benches, and
       its figures are fixed by its seed (sweep_failures 0 and failures 4 again by hand, with and without
       numpy's AVX-512 kernels), so the time-out was the likely cause; the failing item was not printed.
     - The logic bench has 30 minutes.
     - The logic bench's run time that .ci/run prints (544 s in the CI run of 7f2e231); doc/notes/logic-bench-time-out.md.

Faults found while drawing the ring
-----------------------------------

These were found while the ring was drawn by layout/ring.tcl and its extracted netlist was put into every
bench that holds the ring. Each figure names the run that gave it; "extracted" is the netlist of the drawn
ring as make extracted writes it.

.. list-table::
   :header-rows: 1
   :widths: 5 8 30 30 27

   * - Id
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - D21
     - serious
     - Magic writes each finger of a transistor as a device of its own, 786 for the ring's 162, so a vco
       bench on extracted stages ran for over 20 minutes against about 5. Writing the fingers as one device
       with ng, as the schematic does, ran the ring at 1009 MHz against 816 MHz for the separate fingers
       (band 7, VDD/2, tt, hand runs), because the kit's model divides the outer fringe capacitance by ng
       (3.87 against 5.48 fF of gate capacitance for 12 fingers of 0.375 µm).
     - layout/merge_fingers.py writes the fingers as one device with m and each finger's mean junction
       areas, which gives the separate fingers' current and capacitances exactly (815.69 MHz in 17 s
       against 89 s).
     - tests/test_merge_fingers.py, which simulates merged against separate fingers on the kit's models;
       signoff's lvs and pex of the merged netlist in both configurations.
   * - D22
     - serious
     - The first drawing put the nmos starve and switch devices in 2 µm fingers, while the bias replicas
       that set the leg current are in 4 µm fingers. An 8 µm nmos at l = 0.5 µm carries 6.7 to 8.1 % less
       in four fingers than in two at the same gate voltage (hand run at tt), so the ring's nmos legs would
       have run about 7 % below the pmos legs.
     - The nmos starve and switch devices are drawn in 4 µm fingers again (node wiring 22.4 to 22.5 fF
       against 21.9 to 22.1 fF).
     - Not covered by a test: lvs holds the total width of merged fingers, not the finger width. The
       schematic now gives the drawn finger counts (doc/notes/ring-leg-finger-width.md).
   * - D23
     - major
     - On the extracted ring every tap's rise came early against the next tap's fall: 1.30 to 1.44 % of the
       period at tt, 1.74 to 2.35 % at ss_hot and 0.26 to 1.64 % at ff_cold (taps bench), against 1 %.
     - The tap input cell's nmos is 0.35 µm instead of 0.3 µm, which lowers its threshold. Hand runs of the
       taps bench gave 0.14 to 0.95 % at the three corners; signoff sim at ff_cold gave 0.69 to 0.95 %.
     - The row tap_spacing of signoff/ring.toml at every corner (doc/notes/taps-bench.md).
   * - D24
     - serious
     - The extracted ring ran band 0 at 0.3·VDD at 423.8 MHz at ff_cold, against the 400 MHz that vco_fmin
       allows, so the model found no band for N = 8 there (vco and model benches). The schematic with 8 fF
       wire estimates had given 364.6 MHz: the extracted devices carry the drawn junction areas and the
       kit's post-layout overlap, and the 22 fF of drawn wiring on a node slows band 0 by only 8 % at
       ff_cold and band 7 not at all (ratio printed by the vco bench).
     - The leg current is 20 % lower (R_s 1.25 times longer, same mix). Band 0 at 0.3·VDD gave 366.9 MHz at
       ff_cold and band 7 at 0.7·VDD 708.5 MHz at ss_hot (vco bench). The pump's sources and sinks are 2.0
       times wider, so α is 1.47 at trim code 4 (cp bench at tt), and the bandwidth is 1.71 to 2.55 MHz at
       ss_hot and 2.43 to 3.25 MHz at ff_cold (model bench; doc/notes/ring-range-extracted.md).
     - The rows vco_fmin, vco_fmax and the model's bandwidth rows on the extracted ring at every corner. The
       project's margin row vco_fmax_margin (750 MHz at ss_hot) is missed and listed in signoff/pending.
   * - D25
     - major
     - The fitted fixed part of the extracted ring's period grows as the leg current falls: 746 to 777 ps at
       ss_hot at the first leg current, 925 to 1013 ps at the present one (vco bench). s at the 600 MHz lock
       point at ss_hot fell to 0.445, so ring_share (0.5) and ring_share_spread (0.625) are missed and the
       loop bandwidth follows s down there.
     - Still open. α is re-centred on the extracted ring so that the bandwidth rows keep their margin; a
       ring with a smaller fixed delay is not designed yet.
     - The rows ring_share and ring_share_spread (signoff/pending) and bw_min at ss_hot.
   * - D26
     - major
     - The drawn ring decouples vn and vp to their rails with four 30 by 30 µm MIMs, but the model's
       detector runs and the loop's settling run load the bias lines with still stages only, so their bias
       pole would have left the MIMs out.
     - Those runs take the ring's MIM lines from the netlist they are given, extracted or schematic.
     - tests/test_model.py and tests/test_loop_bench.py; the bias bench runs the whole extracted ring
       (vctrl_bandwidth 38.4 to 42.7 MHz at ss_hot).
   * - D27
     - serious
     - The loop bench's transistor runs started the ring with an .ic of 0 V on node0. On the extracted loop at
       ss_hot their first operating point failed gmin and source stepping, and ngspice's transient operating
       point had not ended after 40 minutes, so the CI run of 0b543ef was stopped before the loop bench at
       ss_hot could time out.
     - The runs start from the operating point without that .ic, which source stepping finds in 32 s, and a
       100 fC pull on node0 just after the start sets the ring going from the same phase in the probe and
       the transistor run.
     - tests/test_loop_bench.py, and the loop bench's transistor runs at every corner
       (doc/notes/loop-transistor-start.md).

Review after the drawn ring
---------------------------

The drawn ring locked at every corner, but the jitter estimate missed its row. The architecture was revised and
read by one independent review, and the findings below are those of that revision that this tree answers. The
figures after the fix come from signoff sim of each bench at tt, ss_hot and ff_cold on this tree, with the ring
as extracted from its drawing and every other cell as its schematic, unless the row says otherwise.

.. list-table::
   :header-rows: 1
   :widths: 5 8 30 30 27

   * - Id
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - R19
     - serious
     - Jitter estimate 26.3, 30.5 and 21.4 ps at tt, ss_hot and ff_cold against 12. The bias lines gave
       22.3, 27.2 and 18.0 ps, with 168 nV/√Hz in vctrl volts at 3 MHz, mostly the channel noise of the
       V-to-I's output device, its copy, the vm diode and the fixed part's pair, none of them degenerated.
     - The V-to-I's output device and its copy are 14 degenerated units, the copy feeds the vn line
       directly, one copy of the vn line feeds the vp line, and the fixed part is degenerated. The lines
       give 25.9 to 28.3, 33.3 to 36.3 and 21.4 to 23.6 nV/√Hz at tt, ss_hot and ff_cold, led by the vn
       line replica M28 (doc/notes/bias-line-noise.md).
     - The row bias_noise (40 nV/√Hz, bias bench, three control points at every corner), which also prints
       the three largest device shares. The fault vti_degeneration_shorted gives 64.3 to 86.1 nV/√Hz at tt
       on a patched copy and must fail that row.
   * - R20
     - serious
     - The ring's own share was 13.7, 13.2 and 11.3 ps against 7.4, free-running -90.3 dBc/Hz at 1 MHz at
       tt. The ring with its taps drew 0.55 mW against the ring core's 2.0 mW.
     - Every ring-stage and tap-buffer device, the tap dummies' input pairs and the divider's and output
       buffer's input stages are five times wider, the drawing is redone from its size table
       (doc/notes/ring-scaled-drawing.md), and alpha is re-centred at 0.46. The ring runs at -98.5, -99.1
       and -99.3 dBc/Hz and its share is 4.97, 5.32 and 4.26 ps.
     - The rows ring_phase_noise (-97.5 dBc/Hz) and jitter (model bench) at every corner; the loop bench's
       power by block at tt, held to 9 mW by power_budget.
   * - R21
     - major
     - Duty 48.28 to 54.75 % over 20 samples on the extracted ring (CI run of 0b543ef), a few samples above
       53 % at every corner, from a high mean and minimum-size slicing devices.
     - The tap input cell is 7.15u/0.13u over 1.6u/0.2u with a 12u/8u driver. The longer input nmos lowers
       the cell's threshold without speeding the driver's input, and the stronger driver nmos delays the
       tap's rise. Tap spacing is within 0.91 % at every corner and band (signoff run of signoff/ring.toml
       on 4765d5d) and every duty sample gives 48.10 to 52.71 % (signoff sim of the duty bench at each corner
       on 4765d5d; doc/notes/ring-tap-spacing-band0.md).
     - The rows duty and tap_spacing at every corner; the duty bench prints every sample's figure.
   * - R22
     - major
     - The README's `make test` stopped at "No module named pytest" on a fresh machine, because only
       .ci/run made the Python environment.
     - make builds build/venv from requirements.txt for every Python target, and .ci/run runs the README's
       commands.
     - `make test` on a clean clone with an empty HOME and no environment on PATH (362 tests passed when
       the change was made), and every CI run, which now calls make.
   * - R23
     - major
     - CI spent 522 core-minutes and 78 minutes on eight cores, so it could not finish inside 120 minutes
       on a two-core machine, and the loop's runs started after the duty samples.
     - The locked limits list the loop's rows first, CI prints the core-minutes of the whole run, of each
       configuration and of each bench run, and the duty bench no longer hangs on an operating point
       (doc/notes/duty-bench-start.md).
     - The times that .ci/run prints; the rows loop_bench_time and ci_time in signoff/pending hold the
       figures that are still missed.
   * - R24
     - major
     - agree_phase_step was 23.37 % at tt on the extracted ring, and after the bias change 30.30 % at ss_hot
       (CI run of 45c753d). The bench took the figure from the release from the preset, where the ring starts
       4.48 % fast at ss_hot and the error swings to 2.6 times its first value.
     - Compared cycle by cycle, the ring follows its table within 0.14 MHz and the divider's delay is
       constant, but in that swing the pump delivers 8.74 to 8.94 uA per unit error against the pump bench's
       9.64 to 9.79 uA. The row is now judged on a reference phase step of 2 ns from lock, which gives 2.31 %
       at ss_hot (signoff sim of the loop bench at ss_hot on c0eb317), and 2.61 and 3.53 % at tt and ff_cold
       (the phase run alone on the CI run's saved lock states), and 2.67, 2.53 and 3.50 % at tt, ss_hot and
       ff_cold in the CI run of 71fd8da. The release comparison is still printed as release_error_pct (30.08 % at
       ss_hot there) and listed as release_agreement in signoff/pending (doc/notes/loop-phase-step-ss-hot.md).
     - The row agree_phase_step at every corner, and the loop bench's release_error_pct.
   * - R25
     - minor
     - The logic bench's case "band override above the target" no longer set an unreachable target, because
       adjacent bands overlap by 74 to 82 %, so it reported lock and failed.
     - The case stays listed with its cause. On the band tables of the extracted ring it passes, because band 7
       spans 690 to 889 MHz on the tt -40 °C table, and the bench prints it as a listed miss that passed. Band 0
       overridden at N = 12, from reset and written in lock, sets oor on every table, and the case written in
       lock on the ss -40 °C table is a listed miss because the loop is never locked at 600 MHz there
       (make logic on 93e5c38; doc/notes/logic-override-case-overlap.md).
     - The logic bench.
   * - R26
     - serious
     - Degenerating the V-to-I and widening the lines would have put the forcing loop's pole at 8 to
       20 MHz with 5 to 14° of phase margin, and the first amplifier's tail would have slewed the start.
     - The forcing amplifier is one pair with mirrored outputs and a 166 µA tail. Its loop crosses at 71.6,
       44.4 and 107.6 MHz with 53.5, 61.4 and 45.0° of margin, vctrl_bandwidth is at least 59.2, 38.5 and
       137.0 MHz and bias_start at most 261, 358 and 185 ns at tt, ss_hot and ff_cold (bias bench, CI run of
       45c753d; doc/notes/bias-forcing-amplifier.md).
     - The bias bench's forcing_ugf_mhz and forcing_pm_deg at every corner, and the rows vctrl_bandwidth
       and bias_start.
   * - R27
     - serious
     - Degeneration inside the headroom alone cannot reach 30 nV/√Hz, since each copy stage adds the noise
       of R_s times the square root of V_I over V_deg.
     - Fewer copy stages and a larger V-to-I current. Each line has 24 unit legs, so the bias draws
       3.58 mW at tt in lock against the 3 mW booked (loop bench, CI run of 45c753d; bias_power in
       signoff/pending). The line noise is 23.3 to 31.0 nV/√Hz over the corners.
     - The row bias_noise at every corner.
   * - R28
     - serious
     - The drawn ring runs faster when hot, so a leg current that rises with temperature would add to its
       drift.
     - R_s, the fixed part and the degeneration keep their rsil and rppd mix, and the leg current falls by
       about 0.11 %/K at every corner (doc/notes/bias-leg-current-range.md). The ring still drifts +0.06 to
       +0.27 %/K (drift bench).
     - The rows ring_drift and drift, missed and listed in signoff/pending, and the logic bench's cold-to-hot
       cases.
   * - R29
     - major
     - The duty mean was given to the tap input cell alone, while the ring node's own duty moves with corner
       and band and the output path adds +0.6 to +1.4 points.
     - The duty bench prints tap2's duty beside clk_out's for every sample. The output buffer's first nmos
       (4.1u) is centred on the extracted tap2 edge and adds -0.19 to +0.08 point with a sigma of at most
       0.31. The tap cell misses its share: tap2's mean lies 1.65 points below 50 % at ss_hot band 7 and
       its sigma reaches 0.55 at ff_cold, because the ring node's equal-time threshold is 10 to 19 mV higher
       at band 7 and the range margins leave no room for a larger cell (signoff sim of the duty bench on
       4765d5d). The self-biased tap buffer of R33 meets that share: tap2's mean lies within 0.19 point of
       50 % with a sigma of at most 0.41 (signoff sim of the duty bench on f92ccdf).
     - The duty bench's tap2 and clk_out figures for every sample at every corner.
   * - R30
     - major
     - The ring line of the budget needed -97.5 dBc/Hz, and the pump and filter measure 2.2 to 3.5 ps
       against a 2.2 ps line.
     - The ring at -97.5 dBc/Hz or better, pump and filter booked at 3.5 ps. The estimate is 6.39, 7.51 and
       5.91 ps at tt, ss_hot and ff_cold, with the pump and filter at 2.55, 3.41 and 2.12 ps and the bias
       lines at 3.29, 4.40 and 2.78 ps (model bench, CI run of 45c753d).
     - The model bench's jitter by source and the row jitter at every corner.
   * - R31
     - minor
     - The range margins at ss_hot and ff_cold together need band 7 over band 0 of 750/380 = 1.97 across the
       two corners, and the first extracted ring gave 1.93.
     - The scaled ring with the bias whose cascode gates follow the lines gives band 7 at 0.7·VDD 752.3 MHz
       at ss_hot and band 0 at 0.3·VDD 379.1 MHz at ff_cold, a ratio of 1.98 (vco bench, CI run of
       45c753d). Both margins hold, by 2.3 and 0.9 MHz, so any load added to a ring node is paid for there.
     - The rows vco_fmax_margin and vco_fmin_margin at every corner; ring_share and ring_share_spread stay
       in signoff/pending with their figures.
   * - R32
     - major
     - band_ovr written while locked at N = 10, to a band whose range does not hold 500 MHz, reported lock,
       with the plant's vctrl at 0.18 to 0.72·VDD.
     - An enabled override settles 16 cycles, counts fb over 64 cycles at VDD/2 to pick the edge on the
       target's side, and checks that edge with the searched band's count and one-count guard; a target
       beyond it sets oor with the loop open. The plant clamps vctrl at 0.3 V and VDD - 0.3 V. All 19
       override cases whose target lies beyond the band set oor, and all 6 reachable ones lock on their band
       (make logic on 93e5c38). On the same tables the former logic and plant failed 47 checks of those cases.
     - Logic bench cases on every band table: band 0 at N = 12 and band 7 at N = 8, from reset and written
       in lock, every band written in lock at N = 10, and the lowest band that holds 500 MHz from reset, each
       expected outcome taken from the band's range on its table; tests/test_plant.py for the clamp.

Review of the self-biased tap buffer
------------------------------------

The tap buffer's change to a MIM-coupled input cell held at its own threshold was given, with the
specification and the architecture alone, to one reviewer who had no part in it. The reviewer's figures come
from ngspice runs of one tap with smaller devices than drawn, driven by an ideal trapezoid, and are not
project runs. The findings below were compared with the project's duty, vco and taps benches on the drawn
ring (signoff sim on f92ccdf); none was fixed in the design.

.. list-table::
   :header-rows: 1
   :widths: 5 8 30 30 27

   * - Id
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - R34
     - major
     - The coupling corner lies near the lowest ring frequencies. Below about 250 MHz at tt the gate relaxes
       to the cell's threshold before the next edge, and rhigh at bcs and hot lowers the resistor further.
     - A resistor of about 220 kΩ. Not taken, because it removes the band 0 load that holds the range ends.
     - Open (tap_rc_corner). The duty bench holds 50.07 to 50.52 % at band 0 at ss, 1.14 V and -40 °C.
   * - R35
     - major
     - The ring node's load falls with frequency and follows the rhigh corner and temperature, which adds
       to Kvco's spread and to the drift, and moves the range ends with passives against transistors.
     - Take the range ends from the band plan and put the tap's load in the T0 and drift budgets.
     - Open (tap_load_frequency, kvco_spread, ring_drift).
   * - R36
     - major
     - The feedback divides the input cell's offset by about five, not by the loop gain, so mismatch could
       spread the tap duty beyond 0.5 point (0.64 point for the reviewer's devices).
     - Size the cell from the mismatch run.
     - The duty bench gives tap2 a sigma of 0.12 to 0.41 point and a mean within 0.19 point of 50 %.
   * - R37
     - major
     - The output buffer's first stage slices tap2 at its own threshold, so its share follows process and
       temperature.
     - Give it the driver's P over N and length.
     - Open (outbuf_threshold). The buffer's mean share is -0.12 to +0.17 point at the sign-off corners.
   * - R38
     - minor
     - A stopped ring leaves every tap at its threshold, drawing crowbar current, with outputs set by offsets
       and noise.
     - A gate clamp or a gated driver on bias_en.
     - Open (tap_stopped_ring).
   * - R39
     - minor
     - The input cell's gate is a high-impedance node open to wire and substrate coupling, and the taps'
       jitter is not budgeted.
     - Shield the gate and budget the taps' jitter.
     - Open (tap_gate_coupling).

Faults found at crossings outside the sign-off corners
------------------------------------------------------

These faults were found by the project's own rows at crossings of process, supply and temperature that tt,
ss_hot and ff_cold leave out, and each is held by a row at its crossing.

.. list-table::
   :header-rows: 1
   :widths: 5 8 30 30 27

   * - Id
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - R33
     - serious
     - At ff, 1.26 V and 125 °C the fixed-threshold tap cell sliced a 0.4 V node swing near its top, so
       clk_out was high 58 to 78 % of the period.
     - MIM coupling and rhigh feedback slice each node at its mean.
     - The row duty_ff_hot (duty bench).
   * - R40
     - serious
     - At ss, 1.14 V and -40 °C, C6 lifted ge with vp before bias_en, so vp settled about 20 µs late.
     - M87 grounds ge before bias_en; the bypass lasts about 600 ns.
     - The rows bias_start_ss_cold, bias_start_ff_hot and lock_time_ss_cold.
