# Model: band table read early when an edge followed the settling time

Each point of the band table is the ring's frequency over three periods from the first rising edge of tap0 after the settling time (22 ns). It was read with ngspice's `meas tran ... when v(tap0)=0.6 rise=1 from=22n`. When an edge starts within one time step after `from`, that measurement returns a crossing before the edge, so the three periods read up to one step long. The ring runs at 50 steps a cycle, so a point could read up to 0.7 % low.

The fault was found in band 0 at 0.7·VDD at tt. Its record from the bench's own step (44.7 ps) crosses VDD/2 at 22.045 ns, and `meas` gave 21.990 ns, so the point read 496.16 MHz where the record holds 500.72 MHz. It was also the cause of two figures given earlier for this point (model note on the bench's run time): the 0.76 % move with a settling time of 18 ns, and most of the gap between the bench's step and 10 ps (496.3 against 502.9 MHz). With the crossing read from the record, the step itself moves this point by 0.44 % between 44.7 ps and 10 ps. A behavioural source with a steep edge 45.9 ps after `from` on the same fixed step reproduces the fault in a deck of its own (497.05 MHz read for 500.1 MHz).

Each point's tap0 record is now written, and the frequency is found from the linearly interpolated rising crossings of VDD/2 at or after the settling time. The `meas` lines still size the next point's step (a fiftieth of the period), so the runs themselves are unchanged. The tests hold a record with an edge 46 ps after the start.

| figure at tt (model bench, schematic) | `meas` | record |
|---|---|---|
| band0_f70_mhz | 496.40 | 500.72 |
| band1_f50_mhz | 456.30 | 459.47 |

The other 38 points at tt moved by at most 0.003 %.
