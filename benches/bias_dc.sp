bias dc bench: leg current over the control window, unit-leg match and temperature coefficient
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.param vdd=1.2
.include ../build/cells/bias.spice

* ring leg drain voltages, sp taken below vdd
.param sn=0.1 sp_drop=0.1

vsup vdd 0 {vdd}
ven bias_en 0 {vdd}
vctl vctrl 0 {vdd/2}
xbias vctrl bias_en vn vp vdd 0 bias

* unit legs with their drains where the ring holds them
vmn legn 0 {sn}
vmp legp 0 {vdd-sp_drop}
xln legn vn 0 0 sg13_lv_nmos w=40u l=0.5u ng=10
xlp legp vp vdd vdd sg13_lv_pmos w=120u l=0.5u ng=20

.control
set num_threads=1
op
let supply = v(vdd)
let low = 0.3 * supply
let high = 0.7 * supply
let step = (high - low) / 20
let ileg_n_ua = -i(vmn) * 1e6
let ileg_p_ua = i(vmp) * 1e6
let bias_supply_ua = -i(vsup) * 1e6

* the pmos unit leg draws from vdd as well, so its current is taken out of the bias's power
let bias_power_mw = (-i(vsup) - i(vmp)) * supply * 1e3
print ileg_n_ua ileg_p_ua bias_supply_ua bias_power_mw

* leg current over the window against its least-squares line
dc vctl $&low $&high $&step
let control = v(vctrl)
let current = -i(vmn)
let dx = control - mean(control)
let slope = mean(dx * (current - mean(current))) / mean(dx * dx)
let line = mean(current) + slope * dx
let linearity_pct = 100 * vecmax(abs(current - line) / line)
print linearity_pct
let current = i(vmp)
let slope = mean(dx * (current - mean(current))) / mean(dx * dx)
let line = mean(current) + slope * dx
let linearity_pct = 100 * vecmax(abs(current - line) / line)
print linearity_pct

* match at the window ends and middle
let n_current = -i(vmn)
let p_current = i(vmp)
let leg_match_pct = 100 * (p_current[0] - n_current[0]) / n_current[0]
print leg_match_pct
let leg_match_pct = 100 * (p_current[10] - n_current[10]) / n_current[10]
print leg_match_pct
let leg_match_pct = 100 * (p_current[20] - n_current[20]) / n_current[20]
print leg_match_pct
let ileg_low_ua = n_current[0] * 1e6
let ileg_high_ua = n_current[20] * 1e6
print ileg_low_ua ileg_high_ua

* temperature coefficient at vctrl = VDD/2, from -40 to 125 C
option temp = -40
op
let tmp = -i(vmn)
set cold_n = $&tmp
let tmp = i(vmp)
set cold_p = $&tmp
option temp = 27
op
let tmp = -i(vmn)
set room_n = $&tmp
let tmp = i(vmp)
set room_p = $&tmp
option temp = 125
op
let leg_tc_n_ppm = 1e6 * (-i(vmn) - $cold_n) / (165 * $room_n)
let leg_tc_p_ppm = 1e6 * (i(vmp) - $cold_p) / (165 * $room_p)
print leg_tc_n_ppm leg_tc_p_ppm
rusage time
.endc
.end
