# Ring layout: the Magic script flow

The ring is drawn by layout/ring.tcl, a Magic Tcl script that `make layout` runs in build/layout with the kit's magicrc. It writes ring_inv (the stage's fast inverter alone, kept as a flow check) and ring_stage, each as .mag and GDS. Every transistor is painted in Magic's own layers (ndiff, poly, ndiffc, polycont and so on) from its diffusion edge. A device has its source bus on one side, over its body tie when the source is the rail, the drain bus in metal2 across the middle of the fingers, and the gate bar on the far side. The pmos is the same drawing mirrored. Series devices are stacked so that a metal2 strap runs from one drain bus over the gate bar to the next source bus.

ring_stage has four columns (the fast branch, then bands 0, 1 and 2) and six rows from the top: pmos band switch, pmos starve, pmos inverter, nmos inverter, nmos starve, nmos band switch. vp, vn, in and both output buses run across all columns. Every band gate is a port on its own gate bus.

## Commands

| step | command | result (schematic widths, this layout) |
|---|---|---|
| draw | `make layout` | 1.0 s wall, 1.0 s CPU for both cells |
| match | `signoff extract CONFIG ring_stage` | 2.0 s wall, 2.9 s CPU, build/extracted/ring_stage.spice |
| DRC and LVS | `signoff run CONFIG --only drc,lvs -v` | 11 s wall, 27 s CPU for both cells |
| wiring | `signoff run CONFIG --only pex -v` | 2 s wall |

CONFIG was a configuration outside the project with kind analog, kit ihp-sg13g2, layout "build/layout/{cell}.gds", ring_inv's schematic layout/ring_inv.spice and ring_stage's build/cells/ring_stage.spice. These runs were made at a load average of 0.6 to 1.0.

Both cells have no violation in the kit's KLayout deck and match their schematics (ring_stage: 22 devices and 12 ports). ring_stage is 50.6 by 31.9 um (area figure 1614.8 um2) and has 155.7 fF of wiring. From the extracted netlist, in carries 11.7 fF and out 12.0 fF of wiring inside one stage (each counting the 2.3 fF between them), while spice/ring.spice estimates 8 fF for a whole node (one stage's out and the next one's in).

The match was shown to catch faults. With bandb0, bandb1 and bandb2 rotated among the switch gates, signoff extract failed on XM5 (W=24 in the schematic and W=96 in the layout) and the other switches. With the nmos starve fingers of the bands drawn 4.1 um wide instead of 4 um, it failed on XM9 (W=8 against W=8.2), XM15 and XM21. That drawing also brought the rows within 0.18 um, and Magic's DRC reported `Metal1 spacing < 0.18 (M1.b)` and exited 1.

## Traps

| trap | seen as | fix in the script |
|---|---|---|
| The kit's Magic generator (`magic::gencell sg13g2::sg13_lv_nmos`) centres each finger on the 5 nm grid and draws w = 0.375 um as 0.38 um. | ndiff from -38 to 38 internal units for w 0.375 | Devices are painted from their diffusion edge. A 12-finger 4.5 um nmos would be 1.3 % wide, over the 1 % that lvs allows. |
| `load CELL` opens an existing CELL.mag from the folder and paints over it. | `nFET spacing to tap < 0.33 (pSD.j + pSD.c1)` stayed after the tie was moved | CELL.mag is deleted before the load. |
| Magic exits 0 after DRC errors, and `drc listall why` returns its list instead of printing it in batch mode. | make went on with a broken cell | The script prints the list, saves the .mag, and exits 1 before writing GDS. |
| Gate to body tie spacing is 0.33 um from the channel edge, not from the poly end. | `nFET spacing to tap < 0.33 (pSD.j + pSD.c1)`, `pFET spacing to tap < 0.3 (pSD.i)` | The tie starts 0.33 um from the diffusion. |
| The drain pad of a 0.375 um finger is too small for one via. | `Metal1 minimum area < 0.09 (M1.d)` | The pad extends 0.2 um towards the gate bar. |
| The gate bar ends at the outer gates. | `Poly overlap of poly contact < 0.07 (Cnd.d)` | The bar reaches 0.085 um past the outer gates. |
| `cellname create` before `load` leaves a cell without a name. | `Must specify name for cell (UNNAMED).` | `load` alone creates the cell. |
| Every `box` command echoes the box to stdout. | a 366 kB log | The output goes to build/layout/ring.log. |

## KLayout PCells

The kit's PCells also give exact widths. `klayout -b -r` with the kit's python and pycell4klayout-api folders on sys.path, `import sg13g2_pycell_lib`, and `layout.create_cell("nmos", "SG13_dev", {"model": "sg13_lv_nmos", "w": "4.5u", "l": "0.13u", "ng": "12"})` draw 0.13 by 0.375 um channels. Magic reads that GDS after `gds readonly true` and extracts sg13_lv_nmos with w=0.375u. They are not used because the painted devices already pass, and wiring to a read-only cell would need the PCell's pin positions.

## Left to do

- The ring level: five stages, the tap_buf cells and drivers, and the tap dummies, then signoff/ring.toml of kind analog and the ring's layout key in the models configuration.
- The in and out buses span the whole 50 um stage, which gives most of the 12 fF on each pin. Folding the wide columns or placing the fast branch in the middle would shorten them.
- The stage has body ties only at its two rails. The kit's deck passed, but the nmos inverter is 12 um and the pmos inverter 16 um from their ties.
- The extracted stage has not been simulated. The vco bench at the extracted node capacitance is the next figure to read.
