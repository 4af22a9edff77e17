charge pump bench: currents, signed up and down mismatch, trim and leakage
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.param vdd=1.2
.include ../build/cells/cp.spice
.include ../build/cells/bias.spice
.include ../build/cells/lf.spice

* ring leg drain voltages, sp taken below vdd
.param sn=0.1 sp_drop=0.1

vsup vdd 0 {vdd}

* real bias block at the middle of the control window
vvctrl vctrl 0 {vdd/2}
xbias vctrl vdd vn vp vdd 0 bias

* gate load of the ring on the bias lines
cgn vn 0 2.6p
cgp vp 0 8.8p

* unit legs with their drains where the ring holds them
xleg_n dleg_n vn 0 0 sg13_lv_nmos w=8u l=0.5u ng=2 m=1
vleg_n dleg_n 0 {sn}
xleg_p dleg_p vp vdd vdd sg13_lv_pmos w=24u l=0.5u ng=4 m=1
vleg_p dleg_p 0 {vdd-sp_drop}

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
let supply = v(vdd)
set vsup = $&supply
let tmp = v(vdd) / 2
set vmid = $&tmp
let tmp = v(vdd) - 0.3
set vtop = $&tmp

* alpha at every trim code, up current over the unit pmos leg
alter ven_in dc = $vsup
alter vup_in dc = $vsup
alter vdn_in dc = 0
foreach code 0 1 2 3 4 5 6 7
  let bit2 = floor($code / 4)
  let bit1 = floor($code / 2) - 2 * bit2
  let bit0 = $code - 4 * bit2 - 2 * bit1
  let tmp = bit2 * $vsup
  alter vt2 dc = $&tmp
  let tmp = bit1 * $vsup
  alter vt1 dc = $&tmp
  let tmp = bit0 * $vsup
  alter vt0 dc = $&tmp
  op
  let alpha = i(vout) / i(vleg_p)
  echo "alpha_code$code = $&alpha"
end
alter vt2 dc = $vsup
alter vt1 dc = 0
alter vt0 dc = 0

foreach celsius -40 27 125
  option temp = $celsius
  if $celsius lt 0
    set tag = m40
  else
    set tag = $celsius
  end

  * pump and leg currents at mid supply
  alter ven_in dc = $vsup
  alter vout dc = $vmid
  alter vup_in dc = $vsup
  alter vdn_in dc = 0
  op
  let tmp = i(vout)
  set up_current = $&tmp
  let tmp = i(vleg_p)
  set p_leg = $&tmp
  let tmp = -i(vleg_n)
  set n_leg = $&tmp
  alter vup_in dc = 0
  alter vdn_in dc = $vsup
  op
  let icp_up_ua = $up_current * 1e6
  let icp_dn_ua = -i(vout) * 1e6
  let ileg_p_ua = $p_leg * 1e6
  let ileg_n_ua = $n_leg * 1e6
  let alpha = $up_current / $p_leg
  echo "icp_up_{$tag}_ua = $&icp_up_ua"
  echo "icp_dn_{$tag}_ua = $&icp_dn_ua"
  echo "ileg_p_{$tag}_ua = $&ileg_p_ua"
  echo "ileg_n_{$tag}_ua = $&ileg_n_ua"
  echo "alpha_{$tag} = $&alpha"

  * signed mismatch, up over down, across the compliance range
  foreach vo 0.3 0.45 0.6 0.75 $vtop
    alter vout dc = $vo
    alter vup_in dc = $vsup
    alter vdn_in dc = 0
    op
    let tmp = i(vout)
    set up_current = $&tmp
    alter vup_in dc = 0
    alter vdn_in dc = $vsup
    op
    let down_current = -i(vout)
    let mismatch_pct = 200 * ($up_current - down_current) / ($up_current + down_current)
    echo "mismatch_pct = $&mismatch_pct"
  end

  * leakage with loop_en low, both switch states
  alter ven_in dc = 0
  foreach vo 0.3 $vmid $vtop
    alter vout dc = $vo
    alter vup_in dc = 0
    alter vdn_in dc = 0
    op
    let leak_na = abs(i(vout)) * 1e9
    echo "leak_na = $&leak_na"
    alter vup_in dc = $vsup
    alter vdn_in dc = $vsup
    op
    let leak_na = abs(i(vout)) * 1e9
    echo "leak_na = $&leak_na"
  end
end
.endc
.end
