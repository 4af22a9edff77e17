* preset settling of vc1 and its leakage when released
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.param vdd=1.2
.include ../build/cells/preset.spice
.include ../build/cells/lf.spice

vsup vdd 0 {vdd}

* controls from kit inverters, sel = 01, 00, 10, 01 for 320 ns each
ven_s en_s 0 {vdd}
vsel1_s sel1_s 0 pwl(0 {vdd} 640n {vdd} 640.1n 0 960n 0 960.1n {vdd})
vsel0_s sel0_s 0 pwl(0 0 320n 0 320.1n {vdd} 960n {vdd} 960.1n 0)
xien en preset_en_b vdd 0 sg13g2_inv_1
xien2 preset_en_b en_s vdd 0 sg13g2_inv_1
xis1 sel1 sel1_s vdd 0 sg13g2_inv_1
xis0 sel0 sel0_s vdd 0 sg13g2_inv_1

* preset into the filter, starting from a discharged filter
xpreset vc1 en sel1 sel0 vdd 0 preset
xlf vctrl vc1 0 lf
.ic v(vc1)=0 v(vctrl)=0

* second copy, held off, with vc1 forced for the leakage check
xpreset_off vforce 0 0 vdd vdd 0 preset
vforce vforce 0 {vdd/2}

.control
set num_threads=1
op
let vnow = v(vdd)
set vsup = $&vnow
let vtop = v(vdd) - 0.3
set vtop = $&vtop

* string current with the preset on, sel = 01
let istring_ua = -i(vsup) * 1e6
echo "istring_ua = $&istring_ua"

tran 0.1n 1280n 0 0.2n uic
set idx = 0
set fracs = ( 0.5 0.3 0.7 0.5 )
foreach tend 319n 639n 959n 1279n
  let next = $idx + 1
  set idx = $&next
  set frac = $fracs[$idx]
  let tstart = ($idx - 1) * 320e-9 + 0.2e-9
  meas tran vc1_s find v(vc1) at=$&tstart
  meas tran vctrl_s find v(vctrl) at=$&tstart
  meas tran vc1_e find v(vc1) at=$tend
  meas tran vctrl_e find v(vctrl) at=$tend
  let err = abs(vc1_e - $frac * $vsup) * 1e3
  echo "vc1_start{$idx} = $&vc1_s"
  echo "vctrl_start{$idx} = $&vctrl_s"
  echo "vc1_end{$idx} = $&vc1_e"
  echo "vctrl_end{$idx} = $&vctrl_e"
  echo "settle_err_mv = $&err"
end

* leakage into vc1 with preset_en low, over the compliance range and temperature
foreach tc -40 27 125
  option temp = $tc
  dc vforce 0.3 $vtop 0.01
  let leak = vecmax(abs(i(vforce))) * 1e9
  if $tc lt 0
    set tag = m40
  else
    set tag = $tc
  end
  echo "leak_{$tag}_na = $&leak"
  echo "leak_na = $&leak"
end
rusage time
.endc
.end
