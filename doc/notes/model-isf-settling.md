# Model: impulse sensitivity on a ring still settling

The first model bench on the scaled ring with the first bias gave -75.2 dBc/Hz for the ring at 1 MHz and
64 ps of jitter from the ring at tt (`signoff sim` of the model bench). The bias lines, five times more
heavily loaded, had not settled when the kicks began at 26 ns: the ring's period still moved from 1668 to
1702 ps between 25 and 40 ns, and the kick shifts were read against that drift. With the kicks started at
64 ns the same ring gave -99.8 dBc/Hz (hand run with a longer settling time).

The kicks are now 5 fC, for the five times larger nodes, and kick_response refuses a run whose four periods
before the first kick spread by more than 0.5 %. With the redesigned bias every corner settles in time, and
the ring gives -98.5, -99.1 and -99.3 dBc/Hz at tt, ss_hot and ff_cold (model bench).
