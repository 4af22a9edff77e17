# Settling run: an fb edge ahead of every reference edge reversed the detector's pairing

With the event-driven oscillator started at time zero, the first fb edge came at 1.2 ns and the reference source began at 17 ns (release run, tt, hand run of the loop bench). The detector set dn on that fb edge and cleared it on the next reference edge, and it went on pairing each fb edge with the following reference edge. At release it therefore saw fb leading by 17 ns instead of lagging by 2 ns. The pump sank current for most of each cycle, vctrl fell from 0.60 to 0.36 V within 30 ns, and the phase error slipped through a whole cycle before the loop recovered. The same start in the in-lock runs drove vctrl 120 mV low while the pump was enabled.

Every settling run now places its first reference edge ahead of the first fb edge, and the divider is started one count in, so its first output comes at the Nth oscillator rise (about 20 ns at 600 MHz). The release run releases 5 ns before its first reference edge, and the in-lock runs have the pump enabled from the start. The transistor runs release the loop 2 ns after a reference and fb pair, so the detector starts clear there too.
