* the two input inverters are the first devices of div_tspc
* ndiv3 is 1 for every legal modulus and is left unconnected

.subckt mmd clk ndiv3 ndiv2 ndiv1 ndiv0 fb vdd vss

* divider chain
x0 clk ndiv0 mod1 c1 vdd vss div_tspc
x1 c1 ndiv1 mod2 c2 mod1 vdd vss div23
x2 c2 ndiv2 vdd c3 mod2 vdd vss div23

* feedback driver
xfb fb mod1 vdd vss sg13g2_buf_2

* wiring
cw_c1 c1 vss 2f ; wire estimate
cw_c2 c2 vss 2f ; wire estimate
cw_mod1 mod1 vss 2f ; wire estimate
cw_mod2 mod2 vss 2f ; wire estimate

.ends
