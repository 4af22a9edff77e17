# Ring: the extracted netlist that the benches simulate

Every bench that holds the ring runs it as extracted from layout/ring.tcl's drawing: signoff/txpll.toml and signoff/ring.toml list ring, ring_stage, tap_buf, tap_dummy_div and tap_dummy_out with their layouts, and `make extracted` writes the netlists that both configurations name under `extracted`. Magic's extraction is capacitance only (no wire resistance).

## Fingers as multiplied devices

Magic writes every finger of a transistor as a device of its own, 786 transistors for the ring's 162. A vco bench at tt on a ring of extracted stages ran for over 20 minutes against about 5 on the schematic (signoff sim, load 2.5), and a hand run of one band point took 89 s against 15 to 17 s (band 7, VDD/2, tt).

layout/merge_fingers.py therefore writes the fingers of each device, those with the same model, width, length, gate, bulk and pair of diffusion nets, as one device with m for their count and each finger's mean junction areas and perimeters. The capacitors and the MIMs are kept as they are. signoff checks that this netlist matches the schematic and holds Magic's capacitance.

The fingers were first written as one device of the summed width with ng fingers, as the schematic gives them. That ran the ring at 1009 MHz against 816 MHz for the separate fingers (band 7, VDD/2, tt, hand runs). The kit's model divides the outer fringe capacitance by ng, so a 12-finger 4.5 um nmos showed 3.87 fF of gate capacitance against 5.48 fF as twelve fingers, and 2.16 fF against 2.96 fF at its drain (ac runs at 1 GHz, tt). Written with m, the device gives the separate fingers' current and capacitances exactly (tests/test_merge_fingers.py), and the band point gave 815.69 MHz in 17 s.

## Extracted against schematic

The vco bench runs the schematic ring beside the extracted one at bands 0 and 7 at VDD/2 and prints their frequency ratio. At ss_hot it gave 0.970 at both bands (signoff sim of the vco bench, extracted ring with 2 um nmos starve fingers). The drawn nodes carry 22 fF of wiring each, but the extracted devices take the drawn diffusion areas and the kit's post-layout overlap, which is smaller than its schematic default, and the two nearly cancel.

The wiring lengthens the fixed part of the period more than the current-set part. T0 rose from 548 to 608 ps (schematic with 8 fF wire estimates, CI run of 7f2e231) to 746 to 777 ps at ss_hot, so s at the 600 MHz lock point fell to 0.544 there, and the loop bandwidth with it (bw 1.56 to 2.00 MHz at ss_hot, model bench on the extracted ring, against 1.76 to 2.22 on the schematic).
