# Detector bench: no operating point at ss and -40 C

The pfd bench stopped at its first operating point at ss, 1.14 V and -40 C (gmin and source stepping both failed, every node of the bias block came out as nan). While both pump currents steer to the dummy node, vctrl has no dc path other than device leakage, so its voltage is undefined in dc.

The deck now sets option rshunt=1e12, a 1 Tohm shunt on every node. It draws under 1 pA from vctrl, which moves the measured net charge by less than 1e-20 C a cycle. The operating point then converges at every corner and crossing.
