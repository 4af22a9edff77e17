bias bench: start-up, unit leg currents and control bandwidth with the ring and pump gate load
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.param vdd=1.2
.include ../build/cells/ring_stage.spice
.include ../build/cells/tap_buf.spice
.include ../build/cells/tap_dummy_div.spice
.include ../build/cells/tap_dummy_out.spice
.include ../build/cells/bias.spice
.include ../spice/ring.spice

.param enable_delay=100n enable_rise=100p

* supply ramps from zero, then bias_en rises through a 50 ohm source
* the dc values serve the operating point and ac runs
vsup vdd 0 dc {vdd} pwl(0 0 50n {vdd})
ven en_source 0 dc {vdd} pwl(0 0 {enable_delay} 0 {enable_delay+enable_rise} {vdd})
ren en_source bias_en 50
vctl vctrl 0 {vdd/2} ac 1
vpmp pump 0 {vdd/2}

* every band leg on
vb2 band2 0 {vdd}
vb1 band1 0 {vdd}
vb0 band0 0 {vdd}
vbb2 bandb2 0 0
vbb1 bandb1 0 0
vbb0 bandb0 0 0

xbias vctrl bias_en vn vp vdd 0 bias
xring vn vp band2 band1 band0 bandb2 bandb1 bandb0 tap0 tap1 tap2 tap3 tap4 vdd 0 ring
xdiv tap0 vdd 0 tap_dummy_div
xout tap2 vdd 0 tap_dummy_out

* pump current sources, 1.5 units of each polarity
xpn pump vn 0 0 sg13_lv_nmos w=1.5u l=0.5u ng=1
xpp pump vp vdd vdd sg13_lv_pmos w=4.5u l=0.5u ng=1

* unit legs for the current check, drains held at VDD/2 like the pump sources
vmn legn 0 {vdd/2}
vmp legp 0 {vdd/2}
xln legn vn 0 0 sg13_lv_nmos w=1u l=0.5u ng=1
xlp legp vp vdd vdd sg13_lv_pmos w=3u l=0.5u ng=1

.control
set num_threads=1
let failures = 0
let start_ns = 0
let start_powerup_ns = 0
let ileg_n_ua = 0
let ileg_p_ua = 0
let leg_match_pct = 0
let vctrl_bw_n_mhz = 0
let vctrl_bw_p_mhz = 0

* start-up from all-zero nodes, bias_en after the supply
tran 50p 700n uic
let vnf = v(vn)[length(v(vn)) - 1]
let vpf = v(vp)[length(v(vp)) - 1]
let vdd_final = v(vdd)[length(v(vdd)) - 1]
let errn = abs(v(vn) - vnf) / vnf
let errp = abs(v(vp) - vpf) / (vdd_final - vpf)
let tn = -1
let tp = -1
meas tran tn when errn=0.01 cross=last
meas tran tp when errp=0.01 cross=last
if tn < 0
  let failures = failures + 1
end
if tp < 0
  let failures = failures + 1
end
let tlast = tn
if tp > tn
  let tlast = tp
end
let start_ns = (tlast - 100n) * 1e9
destroy all

* power-up with bias_en following the supply
alterparam enable_delay=0.1n
alterparam enable_rise=50n
reset
tran 50p 700n uic
let vnf = v(vn)[length(v(vn)) - 1]
let vpf = v(vp)[length(v(vp)) - 1]
let vdd_final = v(vdd)[length(v(vdd)) - 1]
let errn = abs(v(vn) - vnf) / vnf
let errp = abs(v(vp) - vpf) / (vdd_final - vpf)
let tn = -1
let tp = -1
meas tran tn when errn=0.01 cross=last
meas tran tp when errp=0.01 cross=last
if tn < 0
  let failures = failures + 1
end
if tp < 0
  let failures = failures + 1
end
let tlast = tn
if tp > tn
  let tlast = tp
end
let start_powerup_ns = tlast * 1e9
destroy all

* unit leg currents at vctrl = VDD/2
op
let ileg_n_ua = -i(vmn) * 1e6
let ileg_p_ua = i(vmp) * 1e6
let leg_match_pct = 100 * (ileg_p_ua - ileg_n_ua) / ileg_n_ua
destroy all

* control bandwidth to vn and vp
ac dec 40 1k 2g
let gn = abs(v(vn))
let gp = abs(v(vp))
let gn3 = gn[0] / sqrt(2)
let gp3 = gp[0] / sqrt(2)
let fn3 = -1
let fp3 = -1
meas ac fn3 when gn=$&gn3 fall=1
meas ac fp3 when gp=$&gp3 fall=1
if fn3 < 0
  let failures = failures + 1
end
if fp3 < 0
  let failures = failures + 1
end
let vctrl_bw_n_mhz = fn3 / 1e6
let vctrl_bw_p_mhz = fp3 / 1e6
destroy all

let vctrl_bw_mhz = vctrl_bw_n_mhz
if vctrl_bw_p_mhz < vctrl_bw_n_mhz
  let vctrl_bw_mhz = vctrl_bw_p_mhz
end
print start_ns start_powerup_ns ileg_n_ua ileg_p_ua leg_match_pct
print vctrl_bw_mhz vctrl_bw_n_mhz vctrl_bw_p_mhz failures
.endc
.end
