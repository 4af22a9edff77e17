# Ring node wiring of the drawn ring

Each node of the drawn ring carries 27.18 to 27.29 fF of wiring (signoff extract of ring, build/extracted/ring.spice, layout), where spice/ring.spice estimated 8 fF a node before the ring was drawn. At 0.5 to 1 % of the ring's frequency for every fF, the 19 fF more take 10 to 19 % off. Band 7 at 0.7 VDD at ss_hot, 774 MHz on the schematic with the estimate, would then fall to about 627 to 697 MHz against its 690 MHz margin row. That is an estimate from the rule of thumb, and the vco bench on the extracted ring gives the figure.

| part of one node | wiring (fF) |
|---|---|
| out pin of the driving stage (drain columns, out buses) | 8.7 |
| in pin of the next stage (gate bars, in lines) | 6.4 |
| route (stubs, track between its shields, tap buffer input) | 12.1 |

The two pin figures are from signoff extract of ring_stage alone, and they include the 1.25 fF between in and out inside one stage. The five nodes differ by 0.11 fF, and each couples 3.0 fF to each of its ring neighbours.

## Steps

Every figure is the node wiring from signoff extract of ring after `make layout`.

| layout | node wiring (fF) |
|---|---|
| schematic finger counts, metal4 tracks and shields on a 1 um pitch | 36.12 to 36.26 |
| the same, tracks and shields on a 2 um pitch | 32.43 to 32.45 (nodes 0 and 1) |
| the same, on a 3 um pitch (longer stubs) | 32.66 to 32.82 |
| metal5 tracks and shields on a 2 um pitch | 31.95 to 32.06 |
| inverters with half the fingers at twice the finger width | 27.18 to 27.29 |

Half the inverter fingers took the stage's in pin from 9.69 to 6.43 fF and its out pin from 10.22 to 8.72 fF. Grouping the four inverters had already taken them from 11.69 and 11.96 fF (the stage with its buses across all columns) to 9.69 and 10.22 fF.

The 2 um pitch is kept. The 3 um pitch lengthens the stubs by more than it saves on the shields. Removing the shields (29.09 to 29.66 fF on the 1 um metal4 pitch) leaves each node with other nodes as neighbours, which differ from node to node. The track costs about 0.09 fF for each um: with the two short nodes left at their own length, they read 24.28 and 24.35 fF against 27.2 fF.

## Open

The track spans two stage pitches (67 um) because a single column of five stages cannot hold every pair of ring neighbours one pitch apart. Two columns facing a central channel would halve it, about 3 fF a node, but no place in that floor plan serves every tap buffer the same way. The schematic's ng for the inverters (XM2, XM3, XM7, XM8, XM13, XM14, XM19 and XM20) is still the earlier count, so a schematic run models twice the drawn fingers.
