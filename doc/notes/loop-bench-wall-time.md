# Loop bench: the release run sets the wall time

At ff_cold the loop bench took 37.3 minutes of wall time and 4965 s of CPU time (signoff sim of the loop bench, schematic, load average 7 to 12 on the 8 cores from other benches). Its runs fall in two phases, and only the second overlaps its runs fully.

| phase | runs | minutes from the start |
|---|---|---|
| ring | 11 ring points and refbuf, three at a time | 0 to 7.2 |
| loop | release, then lock, probe, block runs, transistor, step and settled beside it | 7.2 to 37.3 |

The release run alone took 30.2 minutes. It stopped at its check after 140 cycles, where its last 64 cycles first passed the lock test (the model's stricter test asks for 156). It took 308 solver points a cycle, which is 12.9 s a cycle at about 42 ms a point on the loaded machine. The lock, probe, transistor, step and settled runs shared the other two slots and ended at 35.6 minutes, so they do not add to the wall time.

## First round of the band search

refbuf was submitted before the three first band trials and held one of the three slots for 0.6 minutes, so the band 4 trial started late and the first round of the search ended at 2.6 minutes instead of about 2.0. refbuf now waits for the first trial to finish and runs in the slot that it frees. Its delay is needed only when the release run starts.

| ff_cold run | first round ends | release run starts | release run | bench | CPU time |
|---|---|---|---|---|---|
| before | 2.6 min | 7.2 min | 30.2 min | 37.3 min | 4965 s |
| after | 1.5 min | 6.5 min | 30.7 min | 37.3 min | 5452 s |

The decks of the ring points, refbuf, release, lock and probe runs of the two runs are identical apart from their folder, so no figure can move, and every printed figure is the same in both. The second run met a heavier load once the release run had started (its lock run took 5.9 minutes against 4.4), which took back the 0.7 minutes gained in the ring phase. The ring points ran 1.2 to 1.6 minutes each in the second run against 1.3 to 2.0 minutes in the first, so part of the gain comes from a lighter load.

The release run polls its pauses every 0.1 s instead of every second, which saves about half a second at each of its 11 checks at ff_cold.

## A table point could take the release's slot

The release run is submitted first and the rest of the table after it, but the release writes its deck before it asks for a slot, and writing a ring point's deck is quicker. In a run at tt (signoff sim of the loop bench, schematic) the 0.25 point took the slot that the bias run freed, and the release, whose deck was written at 157 s, started only at 219 s, when the 0.75 point ended. The rest of the table is now submitted only once the release holds its slot, as the earlier runs of the bench did by chance (in the last CI run at tt the release started at 452 s, as soon as its deck was written).

## What is left

The 15-minute limit cannot be met by the order of the runs. The release run alone takes twice the limit at ff_cold, and the loop phase's runs took 79 slot-minutes together, which three slots cannot finish in under 26 minutes. A reference cycle of the lock run in lock costs 266 points: 100 from the 0.2 ns maximum step, about 105 at the rising edges and about 75 at the falling edges of ref and fb, which the detector ignores. The edge points come from the transistor blocks' own time steps, with trtol held at 1 in runs that hold XSPICE devices (doc note loop-transistor-runtime). Any cut to these moves the settling runs' edges, and that note gives the earlier attempts with reltol, itl4 and trtol.

The release run now starts once the table points on both sides of its path are in, with the rest of the table beside it, and checks that vn never left those points (doc note loop-bench-cpu-time). A release that locks sooner would need fewer cycles. At ff_cold the preset starts the ring at 572.4 MHz, 4.6 % below 600 MHz, and vc1 has to reach the lock point through R (R·C1 = 0.40 us at ff_cold). That is the preset's design, not the bench's.

## Oscillator at the reference rate

An oscillator whose table holds f/N, with the divider's delay on its own output and no d_fdiv, puts only two events on the analog solver in a reference cycle instead of about 24. It was tried on the lock run at ff_cold (24 cycles, the same deck otherwise, run by hand beside the unchanged deck on a quiet machine). It took 9011 points and 348 s of CPU time, against 7025 points and 266 s, so the oscillator's events are not what sets the cost, and the change was not kept.

A maximum step of 0.5 ns in place of 0.2 ns was tried on the same lock run at ff_cold. It took 5847 points against 7025 (17 % fewer), and the phase error of single cycles moved by up to 4.8 ps and no longer fell smoothly from cycle to cycle, which is the size of the 5 ps scatter limit, so it was not kept. The release run alone now runs at 0.5 ns, because its figures are means over many cycles (doc note loop-bench-cpu-time).
