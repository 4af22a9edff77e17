# Ring: unequal rise and fall delays

With the switching pair at 2.5u/5u the falling stage delay was longer than the rising one, so the tap-to-tap delays alternated between 119 ps and 94 ps at band 7 and VDD/2 (vco bench, tt), and 162 ps and 133 ps at ss_hot. A node then stays high for three short and two long stage delays, which puts about 1 % of duty error into every tap before the output buffer adds its own.

The NMOS switch was widened to 3u and the PMOS switch narrowed to 4u. A one-point run of the same ring at tt gave 106 ps falling and 107 ps rising at 939 MHz, against 942 MHz before, because the smaller PMOS also lightens the node.
