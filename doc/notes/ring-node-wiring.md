# Ring node wiring of the drawn ring

Each node of the drawn ring carries 25.86 to 26.02 fF of wiring (signoff extract of ring, build/extracted/ring.spice, layout), where spice/ring.spice estimated 8 fF a node before the ring was drawn. At 0.5 to 1 % of the ring's frequency for every fF, the 18 fF more take 9 to 18 % off. Band 7 at 0.7 VDD at ss_hot, 774 MHz on the schematic with the estimate, would then fall to about 635 to 704 MHz against its 690 MHz margin row. That is an estimate from the rule of thumb, and the vco bench on the extracted ring gives the figure.

| part of one node | wiring (fF) |
|---|---|
| out pin of the driving stage (drain columns, out buses) | 8.7 |
| in pin of the next stage (gate bars, in lines) | 6.4 |
| route (stubs, track between its shields, tap buffer input) | 10.8 |

The two pin figures are from signoff extract of ring_stage alone, and they include the 1.25 fF between in and out inside one stage. The five nodes differ by 0.16 fF, and each couples 2.2 to 2.3 fF to each of its ring neighbours.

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

Half the inverter fingers took the stage's in pin from 9.69 to 6.43 fF and its out pin from 10.22 to 8.72 fF. Grouping the four inverters had already taken them from 11.69 and 11.96 fF (the stage with its buses across all columns) to 9.69 and 10.22 fF.

The 2.5 um pitch is kept. A wider pitch lengthens the stubs by more than it saves on the shields. Removing the shields (29.09 to 29.66 fF on the 1 um metal4 pitch) leaves each node with other nodes as neighbours, which differ from node to node. The track costs about 0.09 fF for each um. With the two short nodes left at their own length, in the layout of the fifth line, they read 24.28 and 24.35 fF against 27.2 fF.

## Open

The track spans two stage pitches (62 um) because a single column of five stages cannot hold every pair of ring neighbours one pitch apart. Two columns facing a central channel would halve it, about 3 fF a node, but no place in that floor plan serves every tap buffer the same way. The schematic's ng is still the earlier count for the inverters (XM2, XM3, XM7, XM8, XM13, XM14, XM19 and XM20, drawn with half) and for the nmos starve and switch devices (XM4, XM9, XM10, XM15, XM16, XM21 and XM22, drawn with twice), so a schematic run models other diffusion areas than the drawing.
