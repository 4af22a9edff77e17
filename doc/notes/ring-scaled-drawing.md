# Ring drawn at five times the width

Every device of ring_stage and tap_buf, and the input pair of each tap dummy, of the divider's input inverter
and of the output buffer's first stage, was made five times wider with five times the fingers, so every finger
keeps its width and the node capacitance, the leg current and the ring's drive all scale together. The unit leg
of the benches is now nmos 40u/0.5u with 10 fingers and pmos 120u/0.5u with 20.

layout/ring.tcl draws the new size table without any other change. The ring is 339 by 183 µm (62086 µm²,
signoff run of signoff/ring.toml), and every node carries 64.85 to 64.96 fF of wiring (signoff extract of ring,
build/extracted/ring.spice) against 21.93 to 22.06 fF before. The wiring is now about half of what the five
times wider devices of the old drawing would have needed per unit of width, so it is a smaller share of each
node and the ring runs faster for the same leg current (doc note bias-leg-current-range).

The same sign-off run gave zero DRC errors, an LVS match on every cell and a tap spacing of at most 0.971 %
(ff_cold, band 7) against 1 %. The fault starving_narrow now leaves one of the 60 fingers of XM4 out, and
band_legs_swapped was carried over to the new label lines. Both patches apply to the tree, and the sign-off
run caught starving_narrow.
