# Closed loop: the whole transistor loop is too slow for one run

The first loop bench ran the whole loop on transistors from the preset to the end of the frequency step. A run of the ring with bias, divider, output buffer and eight full serializer flip-flops as its load advanced about 75 ns of simulated time in 3.5 minutes at tt (2.8 s of CPU time a simulated ns), and the ring with only its real divider and buffer loads took about 0.6 s a ns. The 5 to 8 us that settling and the 0.5 % step need would take one to six hours a corner, against 30 minutes.

The bench therefore uses the two kinds of run that the specification allows in that case. The settling runs keep refbuf, pfd, cp, lf, preset and bias on transistors and replace the ring and the divider by an event-driven oscillator and divider with the ring's tuning table at that corner (doc note loop-edge-scatter). The transistor runs start the whole loop in lock and run a few reference cycles. The serializer's eight flip-flops are replaced there by their clock-pin input stages, which are the load that the output buffer sees. Each figure the bench prints names the run it comes from.

| run | circuit | start | length |
|---|---|---|---|
| ring points | ring, bias, divider, output buffer | vctrl held | until the 17th tap0 rise |
| blocks | bias, pump, filter | lock point | operating point and AC |
| lock | settling run | table lock point | 24 cycles |
| release | settling run | preset, fb 2 ns late | 100 to 220 cycles, from the model |
| step | settling run | settled state of the lock run, 0.5 % step after 4 cycles | 40 to 120 cycles, from the model |
| probe | whole loop, loop open | lock point | 65 ns |
| transistor | whole loop | lock point, fb about 300 ps late | 10 cycles |
| settled | whole loop | settled vctrl, vc1 and phase of the lock run | 6 cycles |

The runs are independent apart from the lock point and the settled state, and they run side by side in folders of their own, three ngspice processes at a time with one thread each. The settling runs take about 290 solver points a reference cycle at tt: 75 from the 0.2 ns maximum step and the rest at the reference edges, where refbuf, the detector's flip-flops and the pump switch. With about 3.7 Newton iterations a point and 5.6 ms a load, a cycle costs 6 to 9 s on the shared machine, so the release run is the longest of the bench.

That makes the bench miss its budget of 15 minutes a corner. At tt (signoff sim of the loop bench) the release run needed 196 cycles by the model and took 26.5 minutes, and the whole bench 29.2 minutes: 5 minutes of ring runs, then the release run beside the probe (2.1), lock (3.5), settled (6.1), transistor (8.0) and step (11.8 minutes) runs. The preset starts the ring 3.7 % fast at tt, and vc1 has to move to the lock point through R, so the error decays on the tail of the filter zero (R·C1 = 0.53 us, about 26 cycles). The lock test needs that tail under about 20 ps at the start of its 64-cycle window. Relaxing reltol to 3e-3 cut the points a cycle by a third but broke the 5 ps scatter limit, and itl4 and trtol made no difference. The bench's time-out in the configuration is 75 minutes, for a loaded machine.

A first form of the correction test compared the mean phase error of the ten cycles with the change of vc1 and asked for at least 50 ps of mean error. The transistor ring at the fitted lock voltage ran 0.2 % fast at tt and ff_cold, so the error fell from about 300 ps through zero within the ten cycles, and the mean (17 and 50 ps) left the test undecided although every cycle was corrected in the right direction. The per-cycle charge test replaced it.
