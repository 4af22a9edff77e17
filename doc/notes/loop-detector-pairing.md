# Settling run: an fb edge ahead of every reference edge reversed the detector's pairing

With the event-driven oscillator started at time zero, the first fb edge came at 1.2 ns and the reference source began at 17 ns (release run, tt, hand run of the loop bench). The detector set dn on that fb edge and cleared it on the next reference edge, and it went on pairing each fb edge with the following reference edge. At release it therefore saw fb leading by 17 ns instead of lagging by 2 ns. The pump sank current for most of each cycle, vctrl fell from 0.60 to 0.36 V within 30 ns, and the phase error slipped through a whole cycle before the loop recovered. The same start in the in-lock runs drove vctrl 120 mV low while the pump was enabled.

A first fix placed one reference edge ahead of the first fb edge and enabled the pump from the start. That still failed, because the detector's flip-flops come out of the operating point in whatever state it gives them. In the in-lock run at tt the operating point left dn set, and vctrl fell from 0.565 to 0.33 V in the first 15 ns, before any edge.

Every run now begins with two reference edges 4 ns apart, the second 1 ns ahead of the first fb edge at the detector. Two reference edges with no fb edge between them, followed by an fb edge, leave the detector clear from any starting state. The pump is enabled 2 ns after that fb edge, and the first error that a figure uses comes one cycle later. The divider is started one count in, so its first output comes at the Nth oscillator rise (about 20 ns at 600 MHz), which leaves room for the two edges. The transistor runs use the same two edges ahead of the ring's first divided edge.
