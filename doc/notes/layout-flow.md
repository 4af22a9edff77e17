# Ring layout: the Magic script flow

The ring is drawn by layout/ring.tcl, a Magic Tcl script that `make layout` runs in build/layout with the kit's magicrc. It writes tap_buf, tap_dummy_div, tap_dummy_out, ring_stage and the top cell ring, each as .mag and GDS. `make all`, which CI runs, includes it. Every transistor is painted in Magic's own layers (ndiff, poly, ndiffc, polycont and so on) from its diffusion edge. A device has its source bus on one side, over its body tie when the source is the rail, the drain bus in metal2 across the middle of the fingers, and the gate bar on the far side. The pmos is the same drawing mirrored. Series devices are stacked so that a metal2 strap runs from one drain bus over the gate bar to the next source bus.

Every device's type, total width, length and finger count is one line of the table at the top of the script. Row heights, column widths, bus lengths and via places follow from the table, so a resize is a change of that line alone. The devices of one stage row must share one finger width, because they share one gate line, and the script stops with an error otherwise.

## Cells

| cell | drawing | size (um) |
|---|---|---|
| tap_buf, tap_dummy_div, tap_dummy_out | two inverters from the rails with the input strap on the left, in the same rows in all three cells so that they line up in a tap row | 4.0 (tap_buf) or 3.8 by 8.9 |
| ring_stage | four columns (band 2, band 0, band 1, fast branch), six rows from the top: pmos band switch, pmos starve, pmos inverter, nmos inverter, nmos starve, nmos band switch | 50.6 by 29.4 |
| ring | the stages, tap rows, node channel, trunks, MIM decoupling and tie rings | 138.4 by 163.2 |

In ring_stage the four inverters sit together at the stage's left edge, where the ring level's stubs come in, 1 um apart with a tie in each gap. The in and out buses then span 10.8 um rather than the whole stage. Band 2's inverter lies under its own starve devices, and each of the other three is reached from its starve devices' drain buses along a metal2 route below the pmos drain bus and above the nmos one. The route of a column further left runs nearer the drain bus, so that no route crosses another's strap. The inverters are drawn with half the schematic's fingers at twice the finger width (pmos 2.1 um, nmos 0.75 um), and the nmos starve and switch rows with twice the fingers at 2 um. LVS merges the fingers, so the widths still match. The inverters then carry 4.7 fF less of gate bars and drain columns on each node, and the stage is 4 um lower. A well tie and a substrate tie sit beside every inverter, strapped in metal3 to the rails.

The ring level places the stages in one column, 0.8 um apart, in the order 0, 4, 1, 3, 2, so that no node spans more than two stage pitches. Every node is drawn the same way:

- the out stub of its stage and the in stub of the next stage, in metal3, each from the stage's pin across the channel to the outermost node track;
- a metal5 track in the channel, between two vss shields on a 2.5 um pitch, drawn to the length of the longest node (a node that spans one pitch runs on towards the middle of the column as an open stub).

Each node's tap buffer takes its input at the end of its own stage's out stub, under the channel's outer lines, mirrored so that its input faces the stages. The divider load slot and the output load slot follow to the left, and the tap wire runs in metal3 through both slots to the port at the block's edge. The tap0 divider slot and the tap2 output slot stay empty, because those inputs are outside the ring. vp and vn run in metal2 trunks at the right of the stages, and each stage reaches them by its gate line extended the same way. Two 30 by 30 um cap_cmim each decouple vp to vdd and vn to vss. The band lines are metal4 trunks over the stages. A ptap ring on vss and an n-well ring on vdd surround the block, and every port is labelled at the block's edge.

## Commands

| step | command | wall time, CPU time |
|---|---|---|
| draw | `make layout` | 2.4 s, 2.4 s for all five cells |
| match and extract | `signoff extract signoff/ring.toml ring` | 6.4 s, 6.4 s, build/extracted/ring.spice |
| DRC, LVS and wiring | `signoff run signoff/ring.toml --only drc,lvs,pex -v` | 22 s, 55 s for all five cells |
| the same with the planted fault | `signoff run signoff/ring.toml --only drc,lvs,pex,faults -v` | 30 s, 63 s |
| picture | `make ring-plot` | 0.5 s, doc/ring_layout.png |

These were measured at a load average of 2.0 to 3.2 on 8 cores.

## Figures

From `signoff run signoff/ring.toml --only drc,lvs,pex,faults -v`, every cell has no violation in the kit's KLayout deck and matches its schematic. The ring matches spice/ring.spice with 166 devices and 15 ports.

| cell | area (um2) | wiring (fF) |
|---|---|---|
| ring_stage | 1486.5 | 176.7 |
| tap_buf | 35.9 | 4.2 |
| tap_dummy_div | 33.9 | 3.7 |
| tap_dummy_out | 33.9 | 3.8 |
| ring | 22585 | 1232 |

Wiring capacitance of each net, from build/extracted/ring.spice:

| net | wiring (fF) |
|---|---|
| node0 to node4 | 21.93 to 22.06 |
| tap1, tap3, tap4 | 4.86 |
| tap0 (no divider slot), tap2 (no output slot) | 3.77, 3.77 |
| vn | 164.3 |
| vp | 247.5 |

Of a node's 22.0 fF, the stage's out pin carries 7.7 fF and the next stage's in pin 5.2 fF (signoff extract of ring_stage alone), and the rest is the route. Each node couples 1.8 to 1.9 fF to each of its two neighbours in the ring and under 0.1 fF to the other two. doc/notes/ring-node-wiring.md compares this with the schematic's estimate.

The planted fault tests/faults/starving_narrow.patch draws the fast branch's nmos starve device with 23 of its 24 fingers in the stage cell. lvs:ring catches it in every stage (W=48 in the schematic and W=46 in the layout).

## Traps

| trap | seen as | fix in the script |
|---|---|---|
| The kit's Magic generator (`magic::gencell sg13g2::sg13_lv_nmos`) centres each finger on the 5 nm grid and draws w = 0.375 um as 0.38 um. | ndiff from -38 to 38 internal units for w 0.375 | Devices are painted from their diffusion edge. |
| `load CELL` opens an existing CELL.mag from the folder and paints over it. | `nFET spacing to tap < 0.33 (pSD.j + pSD.c1)` stayed after the tie was moved | CELL.mag is deleted before the load. |
| Magic exits 0 after DRC errors, and `drc listall why` returns its list instead of printing it in batch mode. | make went on with a broken cell | The script prints the list, saves the .mag, and exits 1 before writing GDS. |
| Gate to body tie spacing is 0.33 um from the channel edge, not from the poly end. | `nFET spacing to tap < 0.33 (pSD.j + pSD.c1)` | The tie starts 0.33 um from the diffusion. |
| The drain pad of a 0.375 um finger is too small for one via. | `Metal1 minimum area < 0.09 (M1.d)` | The pad extends 0.2 um towards the gate bar. |
| On a 0.3 um finger the drain via sits 0.03 um from the pad's end. | `Metal1 overlap of Via1 < 0.045 in one direction (V1.c1 - M2.c)` | The pad starts 0.15 um below the via's centre. |
| A one-finger inverter's output strap lies 0.2 um from its input via. | LVS: `4 nets in the layout, 5 in the schematic` in both tap loads | The output strap is at least 0.75 um from the device's edge, with the drain buses extended to it. |
| A starve device narrower than its column (band 2's nmos, 7.3 um against 14.4 um) ends short of the inverter above it. | LVS: `unmatched nets of the layout: net@(0.84,-24.505)` | An inverter outside its starve device's extent is reached along a metal2 route. |
| A starve route within 0.2 um of a tie's via pad, in a trial with 3 um pmos fingers, shorted the starved supplies to the rail. | LVS: `in the layout, port vdd also has 2 sg13_lv_pmos source/drain` | Magic's DRC does not flag it, because the shapes merge. The routes must keep clear of the tie pads: the pmos routes sit 1.45 um above them, and the nmos routes are on a 0.51 um pitch under substrate tie pads that lie flat, 0.23 um clear. |
| A tie beside a narrow inverter lands on the band lines' vias. | LVS: `the ports bandb0 and vdd are shorted` | The band lines' vias are placed by a search along the bar that keeps them 0.51 um from every tie strap. |
| Magic's via5 includes its metal5 enclosure. | `via5 width < 0.62 (TV1.a + 2 * TV1.c)` | via5 is painted 0.62 um square. |
| A drawn MIM must be in the schematic, top plate first. | LVS: `cap_cmim: 2 in the layout, 0 in the schematic (parallel ones as one)` | spice/ring.spice holds the four cap_cmim. |
| The kit's MIM generator names its cell with a random suffix (cap_cmim_PJG3YY). | a different GDS on every build | The MIMs are painted (metal5, mimcap, mimcc) in the ring cell. |
| `getcell CELL h child 0 0 parent X Y` mirrors in x about the child's origin. | the tap buffer's input 0.39 um left of its origin became 0.39 um right | Tap cells are placed from their mirrored input. |
| Every `box` command echoes the box to stdout. | a 366 kB log | The output goes to build/layout/ring.log. |

## KLayout

layout/plot.py draws the picture with KLayout's Python module ($PYTHON_EXE). The kit's KLayout PCells also give exact widths: `klayout -b -r` with the kit's python and pycell4klayout-api folders on sys.path, `import sg13g2_pycell_lib`, and `layout.create_cell("nmos", "SG13_dev", {"model": "sg13_lv_nmos", "w": "4.5u", "l": "0.13u", "ng": "12"})` draw 0.13 by 0.375 um channels. They are not used because the painted devices already pass, and wiring to a read-only cell would need the PCell's pin positions.
