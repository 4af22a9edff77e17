* charge pump currents, matching, alpha and leakage
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.param vdd=1.2
.include ../build/cells/cp.spice
.include ../build/cells/bias.spice
.include ../build/cells/lf.spice

vsup vdd 0 {vdd}

* real bias block at the middle of the control window
vvctrl vctrl 0 {vdd/2}
xbias vctrl vdd vn vp vdd 0 bias

* gate load on the bias lines
cgn vn 0 0.5p
cgp vp 0 0.5p

* unit legs on vn and vp, drains at mid supply, measure I_leg
xleg_n dleg_n vn 0 0 sg13_lv_nmos w=1u l=0.5u ng=1 m=1
vleg_n dleg_n 0 {vdd/2}
xleg_p dleg_p vp vdd vdd sg13_lv_pmos w=3u l=0.5u ng=1 m=1
vleg_p dleg_p 0 {vdd/2}

* pump controls through kit inverters
vup_in up_in 0 0
vdn_in dn_in 0 {vdd}
ven_in en_in 0 0
xiu1 upb up_in vdd 0 sg13g2_inv_1
xiu2 up upb vdd 0 sg13g2_inv_1
xid1 dnb dn_in vdd 0 sg13g2_inv_1
xid2 dn dnb vdd 0 sg13g2_inv_1
xie1 en_b en_in vdd 0 sg13g2_inv_1
xie2 loop_en en_b vdd 0 sg13g2_inv_1
vt2 trim2 0 {vdd}
vt1 trim1 0 0
vt0 trim0 0 0

* out is held by the meter source, with the filter beside it as the real load
xcp up upb dn dnb out vn vp trim2 trim1 trim0 loop_en vdd 0 cp
vout out 0 {vdd/2}
xlf out vc1 0 lf

.control
set num_threads=1
op
set vsup = $&v(vdd)
let vtop = v(vdd) - 0.3
set vtop = $&vtop
let vmid = v(vdd) / 2
set vmid = $&vmid

* pump currents at mid supply and the corner's own temperature
alter ven_in dc = $vsup
alter vup_in dc = $vsup
alter vdn_in dc = 0
op
let tmp = i(vout)
set iup = $&tmp
let tmp = i(vleg_p)
set ileg = $&tmp
let tmp = -i(vleg_n)
set ilegn = $&tmp
alter vup_in dc = 0
alter vdn_in dc = $vsup
op
let tmp = -i(vout)
set idn = $&tmp
let icp_up_ua = $iup * 1e6
let icp_dn_ua = $idn * 1e6
let ileg_p_ua = $ileg * 1e6
let ileg_n_ua = $ilegn * 1e6
let alpha = $iup / $ileg
echo "icp_up_ua = $&icp_up_ua"
echo "icp_dn_ua = $&icp_dn_ua"
echo "ileg_p_ua = $&ileg_p_ua"
echo "ileg_n_ua = $&ileg_n_ua"
echo "alpha = $&alpha"

* trim range, up current at codes 0 and 7
alter vup_in dc = $vsup
alter vdn_in dc = 0
alter vt2 dc = 0
op
let icp_code0_ua = i(vout) * 1e6
echo "icp_code0_ua = $&icp_code0_ua"
alter vt2 dc = $vsup
alter vt1 dc = $vsup
alter vt0 dc = $vsup
op
let icp_code7_ua = i(vout) * 1e6
echo "icp_code7_ua = $&icp_code7_ua"
alter vt1 dc = 0
alter vt0 dc = 0

set worst_mis = 0
set worst_leak = 0
foreach tc -40 27 125
  option temp = $tc
  if $tc lt 0
    set tag = m40
  else
    set tag = $tc
  end

  * up current and unit leg at mid supply
  alter ven_in dc = $vsup
  alter vup_in dc = $vsup
  alter vdn_in dc = 0
  alter vout dc = $vmid
  op
  let tmp = i(vout)
  set iup = $&tmp
  let tmp = i(vleg_p)
  set ileg = $&tmp
  let icp = $iup * 1e6
  let alpha_t = $iup / $ileg
  echo "icp_up_{$tag}_ua = $&icp"
  echo "alpha_{$tag} = $&alpha_t"

  * up and down over the compliance range
  dc vout 0.3 $vtop 0.01
  let tmp = i(vout)
  set upplot = $curplot
  alter vup_in dc = 0
  alter vdn_in dc = $vsup
  dc vout 0.3 $vtop 0.01
  let iupv = {$upplot}.tmp
  let idnv = -i(vout)
  let mis = 200 * abs(iupv - idnv) / (iupv + idnv)
  let mis_max = vecmax(mis)
  echo "mismatch_{$tag}_pct = $&mis_max"
  if mis_max gt $worst_mis
    set worst_mis = $&mis_max
  end

  * leakage with loop_en low, both switch states
  alter ven_in dc = 0
  alter vup_in dc = 0
  alter vdn_in dc = 0
  dc vout 0.3 $vtop 0.01
  let leak_a = abs(i(vout))
  set leakplot = $curplot
  alter vup_in dc = $vsup
  alter vdn_in dc = $vsup
  dc vout 0.3 $vtop 0.01
  let leak_b = abs(i(vout))
  let leak_t = vecmax({$leakplot}.leak_a) * 1e9
  let leak_t2 = vecmax(leak_b) * 1e9
  if leak_t2 gt leak_t
    let leak_t = leak_t2
  end
  echo "leak_{$tag}_na = $&leak_t"
  if leak_t gt $worst_leak
    set worst_leak = $&leak_t
  end
end

echo "mismatch_pct = $worst_mis"
echo "leak_na = $worst_leak"
.endc
.end
