# Control logic

The control logic (rtl/txpll_ctrl.sv) starts the loop, picks the ring's band by counting fb against the 50 MHz reference, releases the loop and reports lock. It is clocked by the reference, and its asynchronous reset is released through a two-flop synchroniser. Every cycle count is defined once, in rtl/txpll_ctrl_pkg.sv, which logic/package.py reads for the bench and the model.

## Ports

| port | direction | width | function |
|---|---|---|---|
| clk | in | 1 | 50 MHz reference |
| rst_n | in | 1 | asynchronous reset, active low |
| reg_we, reg_addr, reg_wdata | in | 1, 2, 16 | register write, taken on the clock edge |
| reg_rdata | out | 16 | register read, combinational from reg_addr |
| fb | in | 1 | divided clock, counted in its own domain |
| lockwin | in | 1 | detector's phase-window flag, through a two-flop synchroniser |
| band | out | 3 | ring band in use |
| icp_trim | out | 3 | pump current trim |
| ndiv | out | 4 | divide ratio |
| preset_en | out | 1 | preset drives vc1 (high from reset) |
| preset_sel | out | 2 | preset tap: 0 for 0.3·VDD, 1 for VDD/2, 2 for 0.7·VDD |
| loop_en | out | 1 | pump enabled |
| bias_en | out | 1 | bias enabled (high from the first cycle after reset) |
| lock, oor, cfg_err | out | 1 each | status flags |

## Registers

| address | name | access | reset | content |
|---|---|---|---|---|
| 0 | ndiv | rw | 12 | N in bits 3:0. A write outside 8 to 12 is refused: the register keeps its value and cfg_err is set. A legal write clears cfg_err. |
| 1 | band_ovr | rw | 0 | bit 3 override enable, bits 2:0 band |
| 2 | icp_trim | rw | 4 | pump trim code in bits 2:0 |
| 3 | status | r | | bit 0 lock, bit 1 oor, bit 2 cfg_err, bits 6:4 band in use, bits 11:8 sequencer state |

A write to ndiv (legal), band_ovr or icp_trim restarts the search, except during the bias wait, which always runs to its end.

| state | code | preset_en, preset_sel | loop_en |
|---|---|---|---|
| bias wait | 0 | 1, VDD/2 | 0 |
| trial settle, trial count | 1, 2 | 1, VDD/2 | 0 |
| edge settle, edge count | 3, 4 | 1, 0.3·VDD or 0.7·VDD | 0 |
| acquire | 5 | 0 | 1 |
| locked | 6 | 0 | 1 |
| out of range | 7 | 1, VDD/2 | 0 |
| override settle, override count | 8, 9 | 1, VDD/2 | 0 |

## Band search

After reset the preset holds vc1 at VDD/2 while the bias starts (64 cycles). The search then tries bands 4, 2 or 6, and one odd band, in binary order. Each trial waits 16 cycles and counts fb over 64 cycles. A count of 64 or less marks the band as slow, so the trial keeps its bit, and a larger count clears it. The last two trials have counted the two bands that bracket the target, and the search keeps the one whose count is nearer 64 (the lower one on a tie).

The kept band's count tells which of its edges faces the target. A slow band is checked at 0.7·VDD, where it must count at least 129 in 128 cycles, and a fast band at 0.3·VDD, where it must count at most 127. If the check passes, the preset is released from that tap and loop_en is raised. If it fails, the search moves one band toward the target. When the new band was counted in the search, the target lies on the side of the old band, so the edge facing the old band is checked, and a failure there would reverse the move, which means a gap between the two bands, so oor is set. Band 0 is never counted, so a move onto band 0 checks its lower edge, and a failure there means a target below band 0. A move beyond band 0 or band 7 sets oor as well. Under oor the loop stays open with the preset at VDD/2 and lock is never reported, until a register write restarts the search.

## Band override

With the band override enabled the search is skipped but the edge check is not. The preset settles at VDD/2 for 16 cycles on the given band, and fb is counted over 64 cycles as in a trial. That count picks the edge to check, the upper one for a count of 64 or less and the lower one otherwise, and the edge is checked as for a searched band, with the same count and one-count guard. If the check passes, the loop is released from that tap. If it fails, the target lies beyond the overridden band. No move is made, oor is set and the loop stays open with the preset at VDD/2, and lock is never reported until a register write restarts the search. A write to band_ovr while locked restarts the search in the same way, so an override to a band that cannot reach the target drops lock and sets oor.

## Lock detector

In acquisition every dirty lockwin sample restarts the clean run and the 64-cycle fb count window. Lock is reported when 64 consecutive samples are clean and the fb count over that window is 63 to 65. While locked the count window runs on, and four consecutive dirty samples or a count outside 63 to 65 drop lock and restart the search at its first trial.

## fb counter

A 10-bit binary counter in the fb domain, reset through its own synchroniser on fb, drives a Gray register that the reference domain samples through two flops. Counts are differences of these samples taken at the start and the end of each window, so both ends carry the same delay and a count is exact to one edge. The counter wraps at 1024, above the largest count of a 128-cycle window (about 450 at 175 MHz).

## Verification

The logic bench (`make logic`, or `python3 -m logic.bench`) runs the logic in Verilator, 50 copies at a time, each closed around its own loop of model/plant.py through cocotb. It prints each case with its result, the lock times, `unknown_outputs` from the Icarus reset test, and `failures`, the number of failed checks. Every failed check is counted, and after the count each failed case is printed on a line of its own: a listed miss (a known failure kept in the bench, LISTED_MISSES in logic/bench.py) with its cause, or an unlisted miss with its failed checks. A listed miss that passes is printed as well. Every run is bounded in reference cycles: 1100 for the sweep and 2600 for the other cases.

The sweep sets the target N·50 MHz within 1 MHz of every band edge of the four band tables, in 0.5 MHz steps for N = 8 to 12, by scaling the ring's frequency (between 0.7 and 1.4 times), with a start phase of fb from a fixed seed. Inner edges must lock within 1000 cycles (20 µs) with the settled vctrl inside the window. At the outer edges of band 0 and band 7 the loop must either lock in the same way or set oor.

| case | expected |
|---|---|
| target below band 0, above band 7, in a gap between bands 3 and 4 | oor within 1000 cycles, never lock, loop open |
| ndiv written during the second trial | search restarts at band 4, lock on the new N |
| ndiv written with 13 and 7 | cfg_err set, ndiv kept, lock at the same cycle as without the writes |
| band override at band 7, N = 12 | never lock |
| band 0 overridden at N = 12 and band 7 at N = 8, from reset and written in lock, on each of the four tables | by the band's range, oor where the target lies beyond it |
| each band overridden in lock at N = 10 | by the band's range |
| band override from reset at N = 10, to the lowest band that holds 500 MHz clear of its edges | lock on that band |
| ring pinned 1, 3 and 20 % fast after lock | lock drops within 200 cycles and does not return |
| ring frequency stepped by +0.5 and -0.5 % in lock | lock holds |
| bias starting 1.0 µs after bias_en | lock on the same band as with the default start |
| release from the high preset | released at 0.7·VDD, ring within 0.2 % of its target at lock |
| search on the -40 °C table, then 20 µs of ramp to the 125 °C table, and the reverse, tt and ss, N = 8 to 12 | lock holds and vctrl stays inside the window |

The outcome of an override case follows from the band's range between the preset's taps on its table. A target more than 1 % beyond that range must give oor within 1000 cycles, no lock after the write and the loop open with the preset on. A target more than 1 % inside it must give lock on the overridden band within 1000 cycles, with the settled vctrl inside the window and the ring within 0.2 % of its target. Within 1 % of an edge either outcome is accepted. A case written in lock must be locked at the write.

The band tables in tests/cases/ are generated by `make band-tables` (logic/band_tables.py), which runs the vco bench's circuit through ngspice at tt (1.2 V) and ss with wcs passives (1.14 V), each at -40 and 125 °C, five vctrl points a band. The drawn ring and its tap loads are taken as extracted (build/extracted/*.merged.spice, made by `make all`) and the bias from its schematic. The tables are regenerated whenever the ring or the bias changes.

The plant (model/plant.py) stands in for the ring, the divider, the pump, the filter and the detector. The ring runs at f(band, vctrl) from a band table, linear between points. The divider gives an fb edge each N ring cycles. The tristate detector's up and down pulses are applied as pump charge packets (Icp times the pulse width) when they end, and the filter relaxes between packets with the charge on C1 and C2 conserved. lockwin is set when up is still high 1 ns after the ref edge or down is still high 1 ns after the fb edge. A pump packet takes vctrl no closer than 0.3 V to either rail, where the pump leaves its compliance. The pump current is held at its given value, so the plant does not follow the pump's scaling with the leg current.

The lock time from reset for the model comes from logic.lock.lock_time_us, which runs the same compiled logic around the plant for one band table, loop parameters and N.

The planted fault tests/faults/search_reversed.patch reverses the trial comparison, and the logic bench fails with it.

## Results

The logic bench on the band tables of the extracted ring (`make logic` on 93e5c38, 55 s with the build reused) gives unknown_outputs = 0, sweep_failures = 0 and failures = 36 in 869 cases, with lint and synthesis clean (772 cells before mapping). Lock came between 10.28 and 14.76 µs in every locked loop of the sweep. Every failed check belongs to a listed miss:

| cases | failed checks | cause |
|---|---|---|
| search at one temperature end and run at the other, 17 of the 20 cases | 33 | at VDD/2 the bands run 30 to 40 % (tt) and 28 to 57 % (ss) faster at 125 °C than at -40 °C, so vctrl leaves the window (doc/notes/logic-temperature-drift-extracted.md) |
| search at ss -40 °C for N = 11 and 12 | 2 | band 7 reaches only 514 MHz there (doc/notes/logic-range-ss-cold.md) |
| band 0 overridden at N = 12, written in lock on the ss -40 °C table | 1 | the loop is never locked at 600 MHz on that table |

The case "band override above the target" is a listed miss that passes on these tables, because band 7 spans 690 to 889 MHz on the tt -40 °C table (doc/notes/logic-override-case-overlap.md).

Lock time from reset, from logic.lock.lock_time_us with the default loop parameters and fb start phases of 0 and 0.5:

| band table | supply | N = 8 | N = 9 | N = 10 | N = 11 | N = 12 |
|---|---|---|---|---|---|---|
| tt, -40 °C | 1.2 V | 11.46 | 11.54 | 11.66 | 11.36 | 11.52 |
| tt, 125 °C | 1.2 V | 14.50 | 10.78 | 11.54 | 11.54 | 11.64 |
| ss, -40 °C | 1.14 V | 11.62 | 11.52 | 10.64 | no lock | no lock |
| ss, 125 °C | 1.14 V | 11.40 | 11.52 | 11.64 | 11.46 | 11.48 |
| ff, -40 °C | 1.26 V | 13.88 | 14.52 | 14.82 | 11.26 | 11.68 |

Each entry is the larger of the two phases, in µs. The ff table comes from a run of the generator with `--only ff:-40` on ec8874a (band 0 from 377 MHz, band 7 up to 1520 MHz), kept out of tests/cases/. At tt and 125 °C, N = 8 takes longer because band 0 passes its lower-edge check and is released from 0.3·VDD (336 MHz), so the loop acquires over 64 MHz.
