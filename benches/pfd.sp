* detector reset pulse, dead zone and phase window
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.param vdd=1.2
.include ../build/cells/refbuf.spice
.include ../build/cells/pfd.spice
.include ../build/cells/cp.spice
.include ../build/cells/bias.spice
.include ../build/cells/lf.spice

vsup vdd 0 {vdd}

* real bias block at the middle of the control window, with a gate load on its lines below the
* ring's full starving legs so that pump kickback onto vn and vp is not understated
vvc vcbias 0 {vdd/2}
xbias vcbias vdd vn vp vdd 0 bias
cgn vn 0 0.5p
cgp vp 0 0.5p

* reference through 50 ohm into the buffer
vrefs refs 0 pulse(0 {vdd} 5n 0.5n 0.5n 9.5n 20n)
rref refs refin 50
xrefbuf refin refb vdd 0 refbuf

* feedback from a kit inverter, source inverted so that fb rises on its falling edge
vfbs fbs 0 pulse({vdd} 0 5n 0.5n 0.5n 9.5n 20n)
rfb fbs fbin 50
xfbinv fb fbin vdd 0 sg13g2_inv_1

* detector, pump and filter with trim at the centre code
xpfd refb fb up upb dn dnb lockwin vdd 0 pfd
xcp up upb dn dnb out vn vp vdd 0 0 vdd vdd 0 cp
vmeas out vctrl 0
xlf vctrl vc1 0 lf
.ic v(vctrl)={vdd/2} v(vc1)={vdd/2}

* wire estimates
cw_refb refb 0 10f
cw_fb fb 0 10f
cw_up up 0 5f
cw_upb upb 0 5f
cw_dn dn 0 5f
cw_dnb dnb 0 5f

.control
set num_threads=1

* vctrl has no dc path while both currents steer to the dummy node, so a 1 Tohm shunt
* on every node lets the operating point converge at ss and -40 C
* with vctrl and vc1 held by .ic, gmin stepping fails and source stepping finds the point,
* so every transient goes straight to source stepping
option rshunt=1e12
option gminsteps=0

* align fb with ref at the detector pins, at the first edges, which give the same skew as
* the second to 0.01 ps
tran 10p 8n 0 20p
let supply = v(vdd)[0]
set vsup = $&supply
let vhalf = supply / 2
set vhalf = $&vhalf
meas tran tref when v(refb)=$vhalf rise=1
meas tran tfb when v(fb)=$vhalf rise=1
let skew = tfb - tref
let tzero = 5e-9 - skew
set tzero = $&tzero
let skew_ps = skew * 1e12
echo "align_skew_ps = $&skew_ps"

* zero phase error: pump pulses, reset line and net charge over the third cycle, which
* matches the fourth to the printed digits
alter @vfbs[pulse] = [ $vsup 0 $tzero 0.5e-9 0.5e-9 9.5e-9 20e-9 ]
tran 10p 65n 0 20p
meas tran tr3 when v(refb)=$vhalf rise=3
meas tran tf3 when v(fb)=$vhalf rise=3
let tpre = tr3 - 1e-9
set tpre = $&tpre
meas tran up_rise when v(up)=$vhalf rise=1 td=$tpre
meas tran up_fall when v(up)=$vhalf fall=1 td=$tpre
meas tran dn_rise when v(dn)=$vhalf rise=1 td=$tpre
meas tran dn_fall when v(dn)=$vhalf fall=1 td=$tpre
meas tran rst_fall when v(xpfd.rstb)=$vhalf fall=1 td=$tpre
meas tran rst_rise when v(xpfd.rstb)=$vhalf rise=1 td=$tpre
let reset_up = (up_fall - up_rise) * 1e12
let reset_dn = (dn_fall - dn_rise) * 1e12
let rst_low = (rst_rise - rst_fall) * 1e12
let residual = (tf3 - tr3) * 1e12
let tq0 = tr3 - 2e-9
let tq1 = tq0 + 20e-9
meas tran qnet integ i(vmeas) from=$&tq0 to=$&tq1
let qnet_fc = qnet * 1e15
meas tran ripple pp v(vctrl) from=$&tq0 to=$&tq1
let ripple_mv = ripple * 1e3
meas tran win_ref when v(xpfd.ref_d4)=$vhalf rise=1 td=$tpre
meas tran win_fb when v(xpfd.fb_d4)=$vhalf rise=1 td=$tpre
let window_ps = (win_ref - tr3) * 1e12
let window_fb_ps = (win_fb - tf3) * 1e12
let t_lw = tr3 + 18e-9
meas tran lw0 find v(lockwin) at=$&t_lw
let lockwin_zero = lw0 gt $vhalf
echo "residual_ps = $&residual"
* reset_ps is whichever pulse lies further from the middle of the 150 to 400 ps range
let reset_ps = reset_up
if abs(reset_dn - 275) gt abs(reset_up - 275)
  let reset_ps = reset_dn
end
echo "reset_ps = $&reset_ps"
echo "reset_up_ps = $&reset_up"
echo "reset_dn_ps = $&reset_dn"
echo "rst_low_ps = $&rst_low"
echo "qnet_fc = $&qnet_fc"
echo "vctrl_ripple_mv = $&ripple_mv"
echo "window_ps = $&window_ps"
echo "window_fb_ps = $&window_fb_ps"
echo "lockwin_zero = $&lockwin_zero"

* phase window cases, fb shifted from the aligned edge (negative leads)
* ref's first edge moves 20 ns later, so that the leading input's first edge comes first and the
* detector settles on the intended side; from reset with ref first, fb leading by 2 ns would read
* as ref leading by 18 ns
* these runs take a 50 ps step, which moves the detector's edges by tens of ps while every
* case clears the window by 0.5 ns or more
* lockwin is read 6 ns after the second ref edge, once both window flops of that cycle have
* been clocked, and holds until the third edge
alter @vrefs[pulse] = [ 0 $vsup 25e-9 0.5e-9 0.5e-9 9.5e-9 20e-9 ]
set tags = ( lead2 lead10 lag2 lead02 lag02 )
set idx = 0
foreach offset -2e-9 -10e-9 2e-9 -0.2e-9 0.2e-9
  let next = $idx + 1
  set idx = $&next
  set case = $tags[$idx]
  let tfb = $tzero + ($offset) + 20e-9
  set tfb = $&tfb
  alter @vfbs[pulse] = [ $vsup 0 $tfb 0.5e-9 0.5e-9 9.5e-9 20e-9 ]
  tran 10p 53n 0 50p
  meas tran trs when v(refb)=$vhalf rise=2
  let t_lw = trs + 6e-9
  meas tran lw find v(lockwin) at=$&t_lw
  let lw_bit = lw gt $vhalf
  set lw_{$case} = $&lw_bit

  * second up and dn pulses, which show the side the detector settled on
  meas tran upr when v(up)=$vhalf rise=2
  meas tran upf when v(up)=$vhalf fall=2
  meas tran dnr when v(dn)=$vhalf rise=2
  meas tran dnf when v(dn)=$vhalf fall=2
  let up_ps = (upf - upr) * 1e12
  let dn_ps = (dnf - dnr) * 1e12
  echo "window_{$case}_up_ps = $&up_ps"
  echo "window_{$case}_dn_ps = $&dn_ps"
end

let lockwin_small = $lw_lead02 + $lw_lag02
echo "lockwin_lead2 = $lw_lead2"
echo "lockwin_lead10 = $lw_lead10"
echo "lockwin_lag2 = $lw_lag2"
echo "lockwin_small = $&lockwin_small"
echo "lockwin_lead02 = $lw_lead02"
echo "lockwin_lag02 = $lw_lag02"
rusage time
.endc
.end
