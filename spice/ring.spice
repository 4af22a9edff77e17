.subckt ring vn vp band2 band1 band0 bandb2 bandb1 bandb0 tap0 tap1 tap2 tap3 tap4 vdd vss

* ring
xstage0 node0 node1 vn vp band2 band1 band0 bandb2 bandb1 bandb0 vdd vss ring_stage
xstage1 node1 node2 vn vp band2 band1 band0 bandb2 bandb1 bandb0 vdd vss ring_stage
xstage2 node2 node3 vn vp band2 band1 band0 bandb2 bandb1 bandb0 vdd vss ring_stage
xstage3 node3 node4 vn vp band2 band1 band0 bandb2 bandb1 bandb0 vdd vss ring_stage
xstage4 node4 node0 vn vp band2 band1 band0 bandb2 bandb1 bandb0 vdd vss ring_stage

* tap buffers
xtap0 node0 tap0 vdd vss tap_buf
xtap1 node1 tap1 vdd vss tap_buf
xtap2 node2 tap2 vdd vss tap_buf
xtap3 node3 tap3 vdd vss tap_buf
xtap4 node4 tap4 vdd vss tap_buf

* tap loads
* the divider input sits on tap0 and the output buffer input on tap2, outside this level
xdummyout0 tap0 vdd vss tap_dummy_out
xdummydiv1 tap1 vdd vss tap_dummy_div
xdummyout1 tap1 vdd vss tap_dummy_out
xdummydiv2 tap2 vdd vss tap_dummy_div
xdummydiv3 tap3 vdd vss tap_dummy_div
xdummyout3 tap3 vdd vss tap_dummy_out
xdummydiv4 tap4 vdd vss tap_dummy_div
xdummyout4 tap4 vdd vss tap_dummy_out

* bias decoupling, drawn beside the stages (top plate first)
xcvp0 vp vdd cap_cmim w=30u l=30u
xcvp1 vp vdd cap_cmim w=30u l=30u
xcvn0 vn vss cap_cmim w=30u l=30u
xcvn1 vn vss cap_cmim w=30u l=30u
.ends ring
