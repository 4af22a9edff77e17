# Preset: leakage into vc1 at 125 C came from PMOS drain junctions

The first preset had a transmission gate (NMOS 4 um, PMOS 10 um) from each tap to vc1 and nothing holding the string while it was off. The preset bench at tt gave 5.2 nA into vc1 at 125 C, against the limit of 1 nA.

Moving the string to mid-rail with a keeper put every switch channel in reverse gate bias, but the leakage only fell to 2.8 nA. The rest was linear in vc1 and went to vdd, and a PMOS alone with source tied to drain showed it to be the drain-to-well junction of the kit PMOS, about 0.09 nA per um of width at 125 C (ng = 2). NMOS junctions leak about a thousand times less.

The 0.3 and 0.5 taps now have an NMOS alone, and the 0.7 tap has a 6 um PMOS beside an NMOS, so the only PMOS drain on vc1 is 6 um wide. The keeper (two long diode-connected devices that run only while preset_en is low) holds the string near 0.48 V so that every switch sees a reverse gate-source voltage. With an 8 um PMOS the preset bench gave 1.09 nA at ff_cold (ff devices, swept to 125 C), so the device was cut to 6 um. The preset bench now gives at most 0.59 nA at tt, 0.47 nA at ss_hot and 0.89 nA at ff_cold, each the worst of -40, 27 and 125 C over vc1 = 0.3 V to VDD - 0.3 V.
