* derivedtxclock analog core

* loop around the oscillator: reference, detector, pump, filter, preset and bias
.subckt txpll_loop ref fb lockwin vctrl vn vp trim2 trim1 trim0 preset_en sel1 sel0 loop_en bias_en vdd vss
xrefbuf ref refb vdd vss refbuf
xpfd refb fb up upb dn dnb lockwin vdd vss pfd
xcp up upb dn dnb vctrl vn vp trim2 trim1 trim0 loop_en vdd vss cp
xlf vctrl vc1 vss lf
xpreset vc1 preset_en sel1 sel0 vdd vss preset
xbias vctrl bias_en vn vp vdd vss bias

* wire estimates
cw_vctrl vctrl vss 20f
cw_refb refb vss 10f
cw_up up vss 5f
cw_upb upb vss 5f
cw_dn dn vss 5f
cw_dnb dnb vss 5f
.ends txpll_loop

.subckt txpll ref clk_out fb lockwin band2 band1 band0 trim2 trim1 trim0 ndiv3 ndiv2 ndiv1 ndiv0
+ preset_en sel1 sel0 loop_en bias_en vdd vss
xloop ref fb lockwin vctrl vn vp trim2 trim1 trim0 preset_en sel1 sel0 loop_en bias_en vdd vss txpll_loop

* band complements
xinvb2 bandb2 band2 vdd vss sg13g2_inv_1
xinvb1 bandb1 band1 vdd vss sg13g2_inv_1
xinvb0 bandb0 band0 vdd vss sg13g2_inv_1

* ring with the divider on tap0 and the output buffer on tap2
xring vn vp band2 band1 band0 bandb2 bandb1 bandb0 tap0 tap1 tap2 tap3 tap4 vdd vss ring
xmmd tap0 ndiv3 ndiv2 ndiv1 ndiv0 fb vdd vss mmd
xoutbuf tap2 clk_out vdd vss outbuf

* wire estimates
cw_vn vn vss 30f
cw_vp vp vss 30f
cw_fb fb vss 10f
.ends txpll
