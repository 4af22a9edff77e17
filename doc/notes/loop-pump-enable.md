# Closed loop: the pump moves vctrl when it is enabled

When loop_en rises with neither up nor dn asserted, the pump delivers charge into vctrl for some tens of nanoseconds. In the transistor run at tt (hand run of the loop bench, band 1, loop released 10 ns before the first reference edge), the filter charge C1·vc1 + C2·vctrl rose by 4.6 fC between release and the first reference edge, about 0.45 uA, and went on rising at about 0.3 uA after the first pump pulse. In the settling run started in lock at tt (signoff sim of the loop bench), the phase error moved from -11 ps to -82 ps in the two cycles after the enable and took about ten cycles to come back to within 10 ps of its static value of about 3 ps. The cp bench measures the pump's mismatch with up or dn on and its leakage with loop_en low, so it does not see this.

The bench keeps the transient out of its figures. The frequency step comes 14 cycles after the enable, and its baseline is the mean error of the last four cycles before the step. The transistor runs release the loop 2 ns after the reference and fb pair that precedes the first judged edge, 18 ns ahead of it. The release run includes the transient, because the release from the preset is the case that the row describes, and it adds to the difference between that run and the model in the first cycles.

The transient also sets the transistor loop's phase error over a short run. In the transistor run at tt (signoff sim), the first cycle judged carried 6.32 fC into the filter for an error of 288.7 ps, against icp times error of 4.35 fC from the model, and the loop then held at about -57 ps over its last five cycles while still pumping -1 fC a cycle. The settled transistor run of the same sim, released 18 ns before its first judged edge, moved from -0.4 ps to -84 ps and back to -45 ps within six cycles, and printed -83.4 ps as its mean over the last four. Released at its first pair of edges and run for 12 cycles (hand run at tt from the lock run and probe of that sim), it read -64, -84, -77, -67, -57, -48, -40, -36, -34 and -33 ps, -35.7 ps over its last four cycles, still settling. The settled run now releases at its first pair of edges and runs 12 cycles.

The charge that the pump leaves on the filter at enable belongs to the pump design and is not mended here.
