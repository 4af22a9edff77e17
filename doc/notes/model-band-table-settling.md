# Model: band table read before the bias lines settle

The band table first read each point from the second to the sixth rising edge of a run started at an operating point with the ring stopped. With the redesigned bias and ring, run on a copy before they reached this tree, the impulse-sensitivity run at tt, held at the table's 600 MHz lock point (band 0), ran at 1679 ps in its first cycle and settled at 1852 ps (540 MHz) after about 16 ns. The bias lines move once the ring runs, so the table read band 0 about 11 % fast (622 MHz instead of 557 MHz at VDD/2) and put every lock point in the wrong place. The kicks, which started at 12 ns, then read the drift of the period as sensitivity (1.2 rad/fC against 0.023 on the first ring). On the first ring and bias the same run settled at 1668 ps against 1667 ps, so the figures of this tree were not affected.

Each table point now waits 22 ns before it takes three periods, and the kicks start at 26 ns. On that copy, band 0 then reads 412, 485, 557, 628 and 699 MHz at 0.3 to 0.7 of VDD, and band 7 reads 846 to 1258 MHz. Each later point ends 4.5 of the previous point's periods after the wait, and a band takes 43 to 94 s at ff_cold with four runs side by side. The whole bench took 5.1 to 6.5 minutes a corner.
