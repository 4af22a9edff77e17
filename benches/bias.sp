bias bench: start-up, control bandwidth and line noise with the ring and pump gate load
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.param vdd=1.2
.include ../build/cells/ring_stage.spice
.include ../build/cells/tap_buf.spice
.include ../build/cells/tap_dummy_div.spice
.include ../build/cells/tap_dummy_out.spice
.include ../build/cells/bias.spice
.include ../build/cells/cp.spice
.include ../spice/ring.spice

* ring leg drain voltages, sp taken below vdd
.param sn=0.1 sp_drop=0.1

* supply ramps from zero, then bias_en rises through a 50 ohm source
vsup vdd 0 dc {vdd} pwl(0 0 50n {vdd})
ven en_source 0 dc {vdd} pwl(0 0 100n 0 100.1n {vdd})
ren en_source bias_en 50
vctl vctrl 0 {vdd/2} ac 1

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

* pump enabled at trim code 4 with both switches off, out held at mid supply
vup up 0 0
vupb upb 0 {vdd}
vdn dn 0 0
vdnb dnb 0 {vdd}
vt2 trim2 0 {vdd}
vt1 trim1 0 0
vt0 trim0 0 0
vlen loop_en 0 {vdd}
vout out 0 {vdd/2}
xcp up upb dn dnb out vn vp trim2 trim1 trim0 loop_en vdd 0 cp

* unit legs with their drains where the ring holds them
vmn legn 0 {sn}
vmp legp 0 {vdd-sp_drop}
xln legn vn 0 0 sg13_lv_nmos w=40u l=0.5u ng=10
xlp legp vp vdd vdd sg13_lv_pmos w=120u l=0.5u ng=20

* noiseless weighting of vn and vp into vctrl volts, set by the noise runs
elegs_n legs_half 0 vn 0 1
elegs_p legs legs_half vp 0 1

* leg current meters, two 5 ns poles that average the ring's ripple
bmn 0 mn1 i=-i(vmn)
rmn1 mn1 0 1meg
cmn1 mn1 0 5f
emn mn2 0 mn1 0 1
rmn2 mn2 mn3 1meg
cmn3 mn3 0 5f
bmp 0 mp1 i=i(vmp)
rmp1 mp1 0 1meg
cmp1 mp1 0 5f
emp mp2 0 mp1 0 1
rmp2 mp2 mp3 1meg
cmp3 mp3 0 5f

.control
set num_threads=1
let failures = 0
let supply = @vsup[dc]

* the bias's devices by kind, for the noise shares, and the units of each v-to-i array
let units = 14
set pmos_arrays = ( xm12 xm13 )
set resistor_arrays = ( xrd12 xrd13 )
set pmos_parts = ( xm3 xm5 xm10 xm11 xm16 xm22 xm23 xm24 xm25 xm30 xm39 xm43 xm44 xm50 xm51 xm52 xm56 xm57 xm63 xm64 xm65 xm68 xm75 xm77 xm79 xm80 xm81 xm82 )
set nmos_parts = ( xm4 xm7 xm8 xm9 xm15 xm19 xm20 xm21 xm28 xm29 xm37 xm45 xm46 xm48 xm53 xm54 xm55 xm58 xm60 xm61 xm62 xm66 xm67 xm69 xm70 xm71 xm72 xm73 xm74 xm76 xm78 xm83 xm84 xm85 xm86 xm87 )
set resistor_parts = ( xr1 xr2 xr2b xr3 xr4 xr5 xr7 xr7b xr8 xr9 xr10 xr11 xr13 xr14 xr15 xr16 xr17 xrd24 xrd25 xrd80 )

* leg currents at the operating point
op
let ileg_n_ua = -i(vmn) * 1e6
let ileg_p_ua = i(vmp) * 1e6
print ileg_n_ua ileg_p_ua
destroy all

* start-up from all-zero nodes, bias_en 100 ns after the supply
* the final value is the mean of the last 100 ns, and the drift prints how far it still moves
* the 1.5 us run pauses every 50 ns from 0.6 us and ends at the first pause where both legs
* crossed into their 1 % band before the last 200 ns and moved less than 0.01 % between the
* last two 100 ns means, so a start-up near the 1 us limit still gets the full run
let settled = 0
let pause = 0.6e-6
stop when time > $&pause
tran 50p 1.5u uic
while settled = 0
  let tend = time[length(time) - 1]
  let start_run_ns = tend * 1e9
  let t2 = tend - 100n
  let t1 = tend - 200n
  meas tran n_final avg v(mn3) from=$&t2 to=$&tend
  meas tran p_final avg v(mp3) from=$&t2 to=$&tend
  meas tran n_before avg v(mn3) from=$&t1 to=$&t2
  meas tran p_before avg v(mp3) from=$&t1 to=$&t2
  let errn = abs(v(mn3) - n_final) / n_final
  let errp = abs(v(mp3) - p_final) / p_final
  let tn = -1
  let tp = -1
  meas tran tn when errn=0.01 cross=last
  meas tran tp when errp=0.01 cross=last
  let drift_n = 100 * (n_final - n_before) / n_final
  let drift_p = 100 * (p_final - p_before) / p_final
  if tn > 0 and tp > 0 and tn < t1 and tp < t1 and abs(drift_n) < 0.01 and abs(drift_p) < 0.01
    let settled = 1
  end
  if tend > 1.499e-6
    let settled = 2
  end

  * a run that ended short of its pause will not go on
  if tend < pause - 1n
    let failures = failures + 1
    let settled = 3
  end
  if settled = 0
    delete all
    let pause = pause + 50n
    if pause < 1.45e-6
      stop when time > $&pause
    end
    resume
  end
end
delete all
print start_run_ns
if tn < 0
  let failures = failures + 1
else
  let start_ns = (tn - 100n) * 1e9
  print start_ns
end
if tp < 0
  let failures = failures + 1
else
  let start_ns = (tp - 100n) * 1e9
  print start_ns
end
let start_drift_pct = drift_n
print start_drift_pct
let start_drift_pct = drift_p
print start_drift_pct
destroy all

* control bandwidth to vn and vp
* the forcing amplifier is one differential pair that compares x with vctrl, so x/vctrl is the forcing
* loop's closed-loop gain T/(1 + T), which gives the loop gain T without opening the loop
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
let vctrl_bw_mhz = fn3 / 1e6
print vctrl_bw_mhz
let vctrl_bw_mhz = fp3 / 1e6
print vctrl_bw_mhz

* forcing loop crossover and phase margin
let closed = v(xbias.x) / v(vctrl)
let loop_gain = closed / (1 - closed)
let loop_mag = abs(loop_gain)
let loop_phase = 180 / pi * cph(loop_gain)
let ugf = -1
meas ac ugf when loop_mag=1 fall=1
if ugf < 0
  let failures = failures + 1
else
  meas ac phase_ugf find loop_phase at=$&ugf
  let forcing_ugf_mhz = ugf / 1e6
  let forcing_pm_deg = 180 + phase_ugf
  print forcing_ugf_mhz forcing_pm_deg
end
destroy all

* output noise density of each line, vctrl itself quiet
* 20 points a decade from 1 kHz put 10 kHz, 100 kHz and 1 MHz at points 20, 40 and 60
noise v(vn) vctl dec 20 1k 10meg
setplot noise1
let density = onoise_spectrum * 1e9
let vn_noise_10k_nv = density[20]
let vn_noise_100k_nv = density[40]
let vn_noise_1m_nv = density[60]
let offsets = abs(frequency[20] - 10k) + abs(frequency[40] - 100k) + abs(frequency[60] - 1meg)
if offsets > 1
  let failures = failures + 1
end
print vn_noise_10k_nv vn_noise_100k_nv vn_noise_1m_nv
destroy all
noise v(vp) vctl dec 20 1k 10meg
setplot noise1
let density = onoise_spectrum * 1e9
let vp_noise_10k_nv = density[20]
let vp_noise_100k_nv = density[40]
let vp_noise_1m_nv = density[60]
print vp_noise_10k_nv vp_noise_100k_nv vp_noise_1m_nv
destroy all

* line noise in vctrl volts at 3 MHz at three control points: vn and vp each divided by its own gain
* from vctrl and averaged with their correlation kept, as the model weights them
* pts_per_summary keeps each device's share, and the three largest are printed under their names with
* the units of the v-to-i arrays summed
foreach frac 0.3 0.5 0.7
  let level = $frac * supply
  alter vctl dc = $&level
  ac lin 1 1k 1k
  let weight_n = 0.5 / real(v(vn))
  let weight_p = 0.5 / real(v(vp))
  if weight_n <= 0 or weight_p >= 0
    let failures = failures + 1
  end
  alter elegs_n gain = $&weight_n
  alter elegs_p gain = $&weight_p
  destroy all
  noise v(legs) vctl dec 1 3meg 30meg 1
  setplot noise1
  if abs(frequency[0] - 3meg) > 1
    let failures = failures + 1
  end
  let noise_3m_nv = onoise_spectrum[0] * 1e9
  print noise_3m_nv

  set names = ( )
  foreach dev $pmos_arrays
    let part_{$dev} = 0
    let unit = 0
    while unit < units
      let part_{$dev} = part_{$dev} + "onoise_n.xbias.{$dev}[$&unit].nsg13_lv_pmos"[0]^2
      let unit = unit + 1
    end
    set names = ( $names $dev )
  end
  foreach dev $resistor_arrays
    let part_{$dev} = 0
    let unit = 0
    while unit < units
      let part_{$dev} = part_{$dev} + "onoise_n.xbias.{$dev}[$&unit].nr1"[0]^2
      let unit = unit + 1
    end
    set names = ( $names $dev )
  end
  foreach dev $pmos_parts
    let part_{$dev} = "onoise_n.xbias.{$dev}.nsg13_lv_pmos"[0]^2
    set names = ( $names $dev )
  end
  foreach dev $nmos_parts
    let part_{$dev} = "onoise_n.xbias.{$dev}.nsg13_lv_nmos"[0]^2
    set names = ( $names $dev )
  end
  foreach dev $resistor_parts
    let part_{$dev} = "onoise_n.xbias.{$dev}.nr1"[0]^2
    set names = ( $names $dev )
  end

  let best = vector(3) * 0
  set best0 = none
  set best1 = none
  set best2 = none
  foreach dev $names
    let share = part_{$dev}
    if share > best[0]
      let best[2] = best[1]
      let best[1] = best[0]
      let best[0] = share
      set best2 = $best1
      set best1 = $best0
      set best0 = $dev
    else
      if share > best[1]
        let best[2] = best[1]
        let best[1] = share
        set best2 = $best1
        set best1 = $dev
      else
        if share > best[2]
          let best[2] = share
          set best2 = $dev
        end
      end
    end
  end
  let noise_{$best0}_nv = sqrt(best[0]) * 1e9
  let noise_{$best1}_nv = sqrt(best[1]) * 1e9
  let noise_{$best2}_nv = sqrt(best[2]) * 1e9
  print noise_{$best0}_nv noise_{$best1}_nv noise_{$best2}_nv
  destroy all
end

print failures
rusage time
.endc
.end
