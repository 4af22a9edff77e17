# Ring node wiring of the drawn ring

Each node of the drawn ring carries 21.93 to 22.06 fF of wiring (signoff extract of ring, build/extracted/ring.spice, layout), where spice/ring.spice estimated 8 fF a node before the ring was drawn. At 0.5 to 1 % of the ring's frequency for every fF, the 14 fF more take 7 to 14 % off. Band 7 at 0.7 VDD at ss_hot, 774 MHz on the schematic with the estimate, would then fall to about 666 to 720 MHz against its 690 MHz margin row. That is an estimate from the rule of thumb, and the vco bench on the extracted ring gives the figure.

| part of one node | wiring (fF) |
|---|---|
| out pin of the driving stage (drain columns, out buses) | 7.7 |
| in pin of the next stage (gate bars, in lines) | 5.2 |
| route (stubs, track between its shields, tap buffer input) | 9.1 |

The two pin figures are from signoff extract of ring_stage alone, and they include the 1.11 fF between in and out inside one stage. The five nodes differ by 0.13 fF, and each couples 1.8 to 1.9 fF to each of its ring neighbours.

## Steps

Every figure is the node wiring from signoff extract of ring after `make layout`.

| layout | node wiring (fF) |
|---|---|
| schematic finger counts, metal4 tracks and shields on a 1 um pitch | 36.12 to 36.26 |
| the same, tracks and shields on a 2 um pitch | 32.43 to 32.45 (nodes 0 and 1) |
| the same, on a 3 um pitch (longer stubs) | 32.66 to 32.82 |
| metal5 tracks and shields on a 2 um pitch | 31.95 to 32.06 |
| inverters with half the fingers at twice the finger width | 27.18 to 27.29 |
| nmos starve and switch rows with 2 um fingers (stage 4 um lower) | 26.60 to 26.71 |
| stages 0.8 um apart instead of 2 um | 26.43 to 26.53 |
| both stubs end at the outer node track, with the tap buffer's input there | 25.98 to 26.14 |
| channel pitch 1.5, 2.5, 3.0 and 3.5 um | 26.82 to 26.96, 25.86 to 26.02, 26.04 to 26.21, 26.39 to 26.57 |
| inverters packed 1 um apart from the right edge of band 2's column, two of them reached along metal2 routes | 23.60 to 23.77 |
| inverters packed at the stage's left edge, three of them routed | 21.93 to 22.06 |
| channel pitch 2.0, 3.0 and 3.5 um, with the inverters at the left edge | 22.05 to 22.18, 22.11 to 22.26, 22.46 to 22.61 |
| pmos starve and switch rows with 3 um fingers, stage 6 um lower and 96 um wide, 25 um MIMs | 21.20 to 21.34 |

For the stage's own pins, grouping the four inverters under their columns took the in pin from 11.69 fF (the stage with its buses across all columns) to 9.69 fF and the out pin from 11.96 to 10.22 fF, half the inverter fingers to 6.43 and 8.72 fF, and packing the inverters to 5.23 and 7.69 fF.

The 3 um pmos fingers are rejected: they gain 0.7 fF a node but make the stage 52 % larger and leave no room for the 30 um MIMs in the lower column.

The 2.5 um pitch is kept, in both floor plans of the stage. A wider pitch lengthens the stubs by more than it saves on the shields. Removing the shields (29.09 to 29.66 fF on the 1 um metal4 pitch) leaves each node with other nodes as neighbours, which differ from node to node. The track costs about 0.09 fF for each um. With the two short nodes left at their own length, in the layout of the fifth line, they read 24.28 and 24.35 fF against 27.2 fF.

## Open

The track spans two stage pitches (62 um) because a single column of five stages cannot hold every pair of ring neighbours one pitch apart. Two columns facing a central channel would halve it, about 3 fF a node, but no place in that floor plan serves every tap buffer the same way. The schematic's ng is still the earlier count for the inverters (XM2, XM3, XM7, XM8, XM13, XM14, XM19 and XM20, drawn with half) and for the nmos starve and switch devices (XM4, XM9, XM10, XM15, XM16, XM21 and XM22, drawn with twice), so a schematic run models other diffusion areas than the drawing.
