# Detector: the phase window flagged 200 ps of error at ss and -40 C

The first phase window sampled up and dn with kit flops clocked through three sg13g2_dlygate4sd3_1 cells, about 1.1 ns after the pin edge at tt. A hand run of benches/pfd.sp at ss, 1.14 V and -40 C gave lockwin_lag02 = 1 (dirty) with fb lagging by 200 ps.

The window is measured from the detector pins, but up only rises after the input buffer, the flop and the output gates, 0.5 ns after the reference edge at that corner. With 200 ps of error and a 365 ps reset pulse, up fell 80 ps before the sampling edge, inside the setup time of the sampling flop.

One sg13g2_dlygate4sd1_1 was added to each window delay (about 115 ps at tt), so the sampling edge follows the pin edge by about 1.2 ns at tt. The 2 ns cases stay dirty at every corner because up and dn then stay high for at least 2.5 ns.
