* derivedtxclock analog core
* every block has a supply pin of its own, which a top level ties to vdd and the loop bench feeds through a
* zero-volt source for each block, for its power

* loop around the oscillator: reference, detector, pump, filter, preset and bias
.subckt txpll_loop ref fb lockwin vctrl vn vp trim2 trim1 trim0 preset_en sel1 sel0 loop_en bias_en
+ vdd_refbuf vdd_pfd vdd_cp vdd_preset vdd_bias vss
xrefbuf ref refb vdd_refbuf vss refbuf
xpfd refb fb up upb dn dnb lockwin vdd_pfd vss pfd
xcp up upb dn dnb vctrl vn vp trim2 trim1 trim0 loop_en vdd_cp vss cp
xlf vctrl vc1 vss lf
xpreset vc1 preset_en sel1 sel0 vdd_preset vss preset
xbias vctrl bias_en vn vp vdd_bias vss bias

* wire estimates
cw_vctrl vctrl vss 20f
cw_refb refb vss 10f
cw_up up vss 5f
cw_upb upb vss 5f
cw_dn dn vss 5f
cw_dnb dnb vss 5f
.ends txpll_loop

.subckt txpll ref clk_out fb lockwin band2 band1 band0 trim2 trim1 trim0 ndiv3 ndiv2 ndiv1 ndiv0
+ preset_en sel1 sel0 loop_en bias_en
+ vdd_refbuf vdd_pfd vdd_cp vdd_preset vdd_bias vdd_band vdd_ring vdd_mmd vdd_outbuf vss
xloop ref fb lockwin vctrl vn vp trim2 trim1 trim0 preset_en sel1 sel0 loop_en bias_en
+ vdd_refbuf vdd_pfd vdd_cp vdd_preset vdd_bias vss txpll_loop

* band complements
xinvb2 bandb2 band2 vdd_band vss sg13g2_inv_1
xinvb1 bandb1 band1 vdd_band vss sg13g2_inv_1
xinvb0 bandb0 band0 vdd_band vss sg13g2_inv_1

* ring with the divider on tap0 and the output buffer on tap2
* the drawn ring has one supply for its stages, tap buffers, tap dummies and decoupling; the loop bench splits it
xring vn vp band2 band1 band0 bandb2 bandb1 bandb0 tap0 tap1 tap2 tap3 tap4 vdd_ring vss ring
xmmd tap0 ndiv3 ndiv2 ndiv1 ndiv0 fb vdd_mmd vss mmd
xoutbuf tap2 clk_out vdd_outbuf vss outbuf

* wire estimates
cw_vn vn vss 30f
cw_vp vp vss 30f
cw_fb fb vss 10f
.ends txpll
