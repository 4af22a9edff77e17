# Bias: match of the vp line fed from a copy of the vn line

The vp line is fed by M29, a copy of the vn line replica M28, through the cascode M48. M28's drain rn and M29's drain rm2 must sit at the same voltage, and rn must sit at the VDD/12 tap, because the unit legs run at 0.1 V of drain voltage in weak inversion, where a few mV move their current by a per cent.

The first version of the new bias read +3.6 to +4.4 % PMOS over NMOS at tt, +5.5 to +6.4 % at ss_hot and +6.8 to +8.3 % at 125 °C and 1.14 V (bias dc bench, hand runs), against ±5 %. Two offsets added up.

| cause | effect (tt, VDD/2) | fix |
|---|---|---|
| M48's drain sits at vp (about 0.8 V), M37's at vn (about 0.3 V). Both cascodes are in weak inversion, so drain-induced lowering of M48's threshold lifted rm2 15 to 25 mV above rn. | M29 carried 2.6 % more than M28, 5.4 % at 125 °C | Cascodes at 1 µm, and M48 given 18 units of M37's 24. In weak inversion its gate-source voltage rises by about the same amount as its threshold falls, and both grow with temperature. |
| The rn regulator's mirrors ran in weak inversion with unequal drains (an at 0.37 V, dn at 0.61 V), a 7 to 10 % current error that held rn 9 to 18 mV above its tap. The rp regulator had the same error in the other polarity. | N replica 2.8 % above the NMOS leg | M56 and M57 made long and narrow (6u/2u) so that dn sits near an and cnr near bn, as their mirrors' inputs do, and M66 and M67 alike (2u/2u) for ep and cpr. rn and rp are now within 2 to 6 mV of their taps. |

After both fixes the bias dc bench (`signoff sim signoff/txpll.toml bias_dc --corner C`, commit 9f1b0b7) gives the following match at the window ends and VDD/2.

| corner | leg_match |
|---|---|
| tt | +0.44 to +1.51 % |
| ss_hot | +0.36 to +2.14 % |
| ff_cold | +0.88 to +1.80 % |

At the ff process with 1.14 V and 125 °C, a crossing no row holds, the bottom of the window gives +8.8 %. vn is then only 0.15 V, so M37 has less than 50 mV of drain-source voltage and leaves saturation, and rm2 rises above rn again.
