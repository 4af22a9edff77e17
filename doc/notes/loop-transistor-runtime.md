# Closed loop: the whole transistor loop is too slow for one run

The first loop bench ran the whole loop on transistors from the preset to the end of the frequency step. A run of the ring with bias, divider, output buffer and eight full serializer flip-flops as its load advanced about 75 ns of simulated time in 3.5 minutes at tt (2.8 s of CPU time a simulated ns), and the ring with only its real divider and buffer loads took about 0.6 s a ns. The 5 to 8 us that settling and the 0.5 % step need would take one to six hours a corner, against 30 minutes.

The bench now uses the two runs that the specification allows in that case. The settling run keeps refbuf, pfd, cp, lf, preset and bias on transistors and replaces the ring and the divider by an oscillator fitted at that corner to three frequencies of the chosen band on the transistor ring (0.3, 0.5 and 0.7 of VDD), with an exact divide by N. The transistor run starts the whole loop in lock at the settled vctrl and runs ten reference cycles with fb placed late (the reference source leads the expected fb edge by 700 ps, which gives fb 200 to 330 ps late at the detector after the source ramp and refbuf). It shows the output count and the sign of the correction, judged cycle by cycle from the charge that enters C1 and C2 wherever fb is at least 50 ps from ref. The serializer's eight flip-flops are replaced there by their clock-pin input stages, which are the load that the output buffer sees. Each figure the bench prints names the run it comes from.

A first form of the correction test compared the mean phase error of the ten cycles with the change of vc1 and asked for at least 50 ps of mean error. The transistor ring at the fitted lock voltage ran 0.2 % fast at tt and ff_cold, so the error fell from about 300 ps through zero within the ten cycles, and the mean (17 and 50 ps) left the test undecided although every cycle was corrected in the right direction. The per-cycle charge test replaced it.
