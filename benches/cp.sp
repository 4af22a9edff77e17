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
* the bias's operating point from a guess at mid-window; without it the case sweeps at -40 C found
* no operating point at tt and stopped at a transient fallback that left the lines apart
.nodeset v(xbias.gx)=0.6 v(xbias.x)=0.6 v(xbias.cn)=0.4 v(xbias.cp)=0.64 v(xbias.gsh)=0.2 v(xbias.ge)=0.26 v(xbias.h)=0.6 v(vn)=0.32 v(vp)=0.8

* gate load of the ring on the bias lines
cgn vn 0 13p
cgp vp 0 44p

* unit legs with their drains where the ring holds them
xleg_n dleg_n vn 0 0 sg13_lv_nmos w=40u l=0.5u ng=10 m=1
vleg_n dleg_n 0 {sn}
xleg_p dleg_p vp vdd vdd sg13_lv_pmos w=120u l=0.5u ng=20 m=1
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

* out is held through the meter source, with the filter beside it as the real load
* the dc sweeps step vcase through the output cases 0.3, 0.45, 0.6, 0.75, VDD - 0.3 and VDD/2 V,
* so each case starts from the last one's solution instead of a new operating point
xcp up upb dn dnb out vn vp trim2 trim1 trim0 loop_en vdd 0 cp
vcase case 0 0
bout drive 0 v=pwl(v(case), 0, 0.3, 1, 0.45, 2, 0.6, 3, 0.75, 4, {vdd-0.3}, 5, {vdd/2})
vout out drive 0
xlf out vc1 0 lf

.control
set num_threads=1

* alpha at every trim code, up current over the unit pmos leg, out at VDD/2
* trim0 and trim1 are swept as a pair for each trim2, so index k holds code 4*trim2 + k
let supply = @vsup[dc]
set vsup = $&supply
alter vcase dc = 5
alter ven_in dc = $vsup
alter vup_in dc = $vsup
alter vdn_in dc = 0
foreach bit2 0 1
  let tmp = $bit2 * $vsup
  alter vt2 dc = $&tmp
  dc vt0 0 $vsup $vsup vt1 0 $vsup $vsup
  let alpha_codes = i(vout) / i(vleg_p)
  if length(alpha_codes) ne 4
    echo "Error: trim sweep incomplete"
  else
    foreach k 0 1 2 3
      let code = 4 * $bit2 + $k
      let alpha = alpha_codes[$k]
      echo "alpha_code$&code = $&alpha"
    end
  end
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

  * up and down currents over the output cases, loop_en high
  * a case that starts from the last one's solution stops within the default tolerance of it,
  * up to 0.001 point of mismatch away from a fresh operating point, so the tolerance is tightened
  option reltol=1e-5
  alter ven_in dc = $vsup
  alter vup_in dc = $vsup
  alter vdn_in dc = 0
  dc vcase 0 5 1
  set upplot = $curplot
  alter vup_in dc = 0
  alter vdn_in dc = $vsup
  dc vcase 0 5 1
  let up_current = {$upplot}.i(vout)
  let down_current = -i(vout)
  if length(up_current) ne 6 or length(down_current) ne 6
    echo "Error: output case sweep incomplete"
  end

  * pump and leg currents at mid supply
  let icp_up_ua = up_current[5] * 1e6
  let icp_dn_ua = down_current[5] * 1e6
  let ileg_p_ua = {$upplot}.i(vleg_p)[5] * 1e6
  let ileg_n_ua = -{$upplot}.i(vleg_n)[5] * 1e6
  let alpha = icp_up_ua / ileg_p_ua
  echo "icp_up_{$tag}_ua = $&icp_up_ua"
  echo "icp_dn_{$tag}_ua = $&icp_dn_ua"
  echo "ileg_p_{$tag}_ua = $&ileg_p_ua"
  echo "ileg_n_{$tag}_ua = $&ileg_n_ua"
  echo "alpha_{$tag} = $&alpha"

  * signed mismatch, up over down, across the compliance range
  foreach k 0 1 2 3 4
    let mismatch_pct = 200 * (up_current[$k] - down_current[$k]) / (up_current[$k] + down_current[$k])
    echo "mismatch_pct = $&mismatch_pct"
  end

  * leakage with loop_en low, both switch states, each from a fresh operating point at the
  * default tolerance, because the pump's off nodes float and the tight tolerance settled
  * them elsewhere at ss_hot and -40 C (279 nA)
  option reltol=1e-3
  alter ven_in dc = 0
  foreach k 0 5 4
    alter vcase dc = $k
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
rusage time
.endc
.end
