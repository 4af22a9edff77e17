# Plant: vctrl was not held within the pump's compliance

The plant clipped the vctrl node only at 0 and VDD. A loop whose ring could not reach its target drove vctrl towards a rail, and the plant's band table, extended linearly beyond the window, then gave the ring a frequency that the transistor loop cannot reach, because the pump stops driving once its output is within about 0.3 V of a rail. Loops overridden to a band that did not hold 500 MHz settled at 0.18 to 0.72·VDD, and at 0.18·VDD (0.22 V) the pump would already have stopped.

A pump packet now takes vctrl no closer than compliance_v (0.3 V) to either rail, which is the range over which the pump bench holds the pump's match and leakage. The relaxation of the filter is left alone, so a node that the preset or charge sharing takes beyond the limit is not pulled back. tests/test_plant.py checks the clamp at both rails, in both orders across two loops, at each loop's own supply, and in a closed loop whose ring is too fast at every vctrl.

With the clamp alone the former override logic no longer reported lock on an unreachable band (`python3 -m logic.bench --cases-only` on a copy of 93e5c38 with rtl/ of b93692b, model), but it did not set oor either, so the loop stayed closed against the clamp (doc/notes/logic-band-override-unchecked.md). In `make logic` on 93e5c38 the temperature cases that lose lock now stop at the clamp, 0.256 to 0.257·VDD at tt, in place of running on towards the rail.
