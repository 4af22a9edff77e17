# Behavioural loop: phase noise from the solver tolerance

With the default tolerances (reltol 1e-3), the behavioural loop at N = 12 (benches/loop_behavioural.sp, tt) locked, but its phase error wandered by about 1 ps in lock around a static 4 ps, and the response to the 200 ps phase step jumped by up to 6 ps from one reference cycle to the next. The bandwidth fitted from that step came out at 2.24 MHz.

The cause is the Newton tolerance on vctrl. At 0.6 V it accepts about 0.6 mV of error, which is 0.3 fC on C2 and is kept as charge from one time point to the next, against 4.8 fC for a 200 ps pump pulse.

The deck now sets reltol=1e-5, vntol=1e-9 and abstol=1e-15. The static error falls to under 1 fs, the largest error over the last 64 cycles to 0.2 ps, and the step agrees with the sampled linear loop within 0.15 % of the step. The run takes 60 to 80 s instead of 34 s. A run at reltol=1e-6 moved the bandwidth by 0.3 % only.
