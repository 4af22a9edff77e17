# mmd operating point

The first run of the mmd bench (signoff sim, bench mmd, tt, schematic) stopped at code 2 (N = 10) at 1.5 GHz. Gmin and source stepping failed and the transient operating point ended with "timestep too small". The TSPC stages in div_tspc and div23 hold their state on nodes that have no DC path while the clock is static, so the operating point has many near-singular solutions and convergence depends on the code.

The bench now starts every transient with uic. The chain needs no reset because a logic model of the three cells reaches the programmed modulus from every one of its 64 start states by the second fb edge, and the bench measures from that edge on. A plain operating point of the duty bench, which holds the mmd, also failed at ss_hot. The .ic on two ring nodes that the duty bench took then did not keep the divider's nodes out of its operating point, and mismatch samples later failed there too, so the duty bench now holds the divider's supply at 0 V in the operating point and raises it after the start (doc note duty-bench-start). Any deck that includes the mmd should do the same or use uic.
