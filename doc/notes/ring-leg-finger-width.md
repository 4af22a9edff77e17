# Ring: starve fingers drawn narrower than the bias replicas

The first drawing of ring_stage laid the nmos starve and band switch devices out in 2 um fingers (XM4 at 24 fingers, XM9 and XM10 at 4, and so on), to make the stage lower and its node tracks shorter. The bias sets the legs through nmos replicas in 4 um fingers (XM28 in bias, 168 um in 42 fingers), and the benches meter a unit leg as 8 um in two fingers.

At the same gate voltage an 8 um, l = 0.5 um nmos in four fingers carries 6.7 % less than in two at 0.1 V of drain and 8.1 % less at 0.6 V (hand run of the two devices at tt). The narrow fingers would have left the ring's nmos legs about 7 % below the pmos legs, which the bias matches within 2 %, and that imbalance skews the tap spacing and the duty cycle.

The nmos starve and switch devices are drawn again in 4 um fingers, as in the schematic (device table in layout/ring.tcl). The stage grows from 1486.5 to 1688.9 um2 and each ring node's wiring from 21.9 to 22.1 fF to 22.4 to 22.5 fF (signoff extract of ring). The stage's inverters stay in the drawing's finger counts, half the schematic's first ones, and cells/ring_stage.sch now gives those counts.
