# Preset: mid-rail switching at slow and cold corners

With a second switch level (a tap multiplexer into one output gate), the resistance from the VDD/2 tap to vc1 was 2.7 kOhm at tt and 9.9 kOhm at ss, 1.14 V and -40 C, against the limit of 2 kOhm. At mid-rail both devices of a gate have little overdrive, and at ss and -40 C a 10 um NMOS measures 4.3 kOhm there while a 10 um PMOS measures 19 kOhm (hand runs in build/runs/pump).

The mid tap now reaches vc1 through one 80 um NMOS alone, which gives 1.58 kOhm in total at ss, 1.14 V and -40 C and 0.91 kOhm at tt. An NMOS this wide adds little leakage (its junction leaks about 1 pA per um at 125 C) and about 2 mV of channel charge onto C1 when the preset is released.

The header and footer that switch the string drop about 25 mV together, which first shifted the 0.7 tap by -5.8 mV and the 0.3 tap by +3.1 mV. The two end units are shortened by the switch resistances, and the static tap error is now within 1.2 mV at the three corners.
