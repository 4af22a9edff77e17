# Closed loop: the pump moves vctrl when it is enabled

When loop_en rises with neither up nor dn asserted, the pump delivers charge into vctrl for some tens of nanoseconds. In the transistor run at tt (hand run of the loop bench, band 1, loop released 10 ns before the first reference edge), the filter charge C1·vc1 + C2·vctrl rose by 4.6 fC between release and the first reference edge, about 0.45 uA, and went on rising at about 0.3 uA after the first pump pulse. In the settling run started in lock at tt (signoff sim of the loop bench), the phase error moved from -11 ps to -82 ps in the two cycles after the enable and took about ten cycles to come back to within 10 ps of its static value of about 3 ps. The cp bench measures the pump's mismatch with up or dn on and its leakage with loop_en low, so it does not see this.

The bench keeps the transient out of its figures. The frequency step comes 14 cycles after the enable, and its baseline is the mean error of the last four cycles before the step. The transistor runs release the loop 2 ns after the reference and fb pair that precedes the first judged edge, 18 ns ahead of it. The release run includes the transient, because the release from the preset is the case that the row describes, and it adds to the difference between that run and the model in the first cycles.

The charge that the pump leaves on the filter at enable belongs to the pump design and is not mended here.
