# Preset: the 0.7 tap was slew limited at ss and -40 C

With a 6 um PMOS alone at the 0.7 tap, a hand run of benches/preset.sp at ss, 1.14 V and -40 C left vc1 7.0 mV short of 0.7·VDD at the end of the 0.3 to 0.7 step (settle_err3_mv), against the limit of 5 mV.

The small-signal resistance was 1.77 kOhm, but at the start of the step the PMOS has its source at the tap near 0.8 V and its well at vdd, so body effect leaves it little overdrive and it saturates near 60 uA. vc1 then rose at a constant 2.4 mV/ns for most of the settling time and the tap sagged by 50 mV.

A 10 um NMOS now sits beside the PMOS at the 0.7 tap. It carries the step while vc1 is low and adds no junction leakage of note. The same run then gave 2.9 mV.
