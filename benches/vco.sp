vco bench: bias, ring, taps and replica loads over every band at the window ends and middle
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

.param vfrac=0.5 b2=1 b1=1 b0=1

* supplies
vsup vdd 0 {vdd}
vring vdd_ring 0 {vdd}
vctl vctrl 0 {vfrac*vdd}
vpmp pump 0 {vdd/2}

* band code
vb2 band2 0 {b2*vdd}
vb1 band1 0 {b1*vdd}
vb0 band0 0 {b0*vdd}
vbb2 bandb2 0 {(1-b2)*vdd}
vbb1 bandb1 0 {(1-b1)*vdd}
vbb0 bandb0 0 {(1-b0)*vdd}

* oscillator
xbias vctrl vdd vn vp vdd 0 bias
xring vn vp band2 band1 band0 bandb2 bandb1 bandb0 tap0 tap1 tap2 tap3 tap4 vdd_ring 0 ring

* divider and output buffer inputs
xdiv tap0 vdd 0 tap_dummy_div
xout tap2 vdd 0 tap_dummy_out

* pump current sources as gate load, 1.5 units of each polarity
xpn pump vn 0 0 sg13_lv_nmos w=1.5u l=0.5u ng=1
xpp pump vp vdd vdd sg13_lv_pmos w=4.5u l=0.5u ng=1

* an unbalanced start so the ring does not sit at its metastable point
.ic v(xring.node0)=0

.control
set num_threads=1
let vh = 0.5 * @vsup[dc]
let flo = vector(8)
let fmid = vector(8)
let fhi = vector(8)
let failures = 0
let delays = vector(5)
let ring_power_mw = 0

* the first run length covers band 0 at its slowest, and later bands use
* the previous band's low point, which is always slower
let period = 4n

let band = 0
while band < 8
  let bit2 = floor(band / 4)
  let bit1 = floor(band / 2) - 2 * bit2
  let bit0 = band - 2 * floor(band / 2)
  alterparam b2 = $&bit2
  alterparam b1 = $&bit1
  alterparam b0 = $&bit0
  let tstop = 24 * period
  let tstep = period / 70

  let point = 0
  while point < 3
    let frac = 0.3 + 0.2 * point
    alterparam vfrac = $&frac
    reset
    tran $&tstep $&tstop

    * settle 10 cycles, measure over the next 10
    let tstart = -1
    let tend = -1
    meas tran tstart when v(tap0)=$&vh rise=11
    meas tran tend when v(tap0)=$&vh rise=21
    let freq = 0
    if tstart > 0
      if tend > 0
        let freq = 10 / (tend - tstart)
      end
    end
    if freq = 0
      echo "meas failed at band $&band point $&point"
      let failures = failures + 1
    end
    if point = 0
      let flo[band] = freq
    end
    if point = 1
      let fmid[band] = freq
    end
    if point = 2
      let fhi[band] = freq
    end

    * tap delays and ring power at band 7, middle of the window
    if band = 7
      if point = 1
        let t0 = -1
        let t1 = -1
        let t2 = -1
        let t3 = -1
        let t4 = -1
        let t5 = -1
        meas tran t0 when v(tap0)=$&vh rise=11
        meas tran t1 when v(tap1)=$&vh fall=1 td=$&t0
        meas tran t2 when v(tap2)=$&vh rise=1 td=$&t1
        meas tran t3 when v(tap3)=$&vh fall=1 td=$&t2
        meas tran t4 when v(tap4)=$&vh rise=1 td=$&t3
        meas tran t5 when v(tap0)=$&vh fall=1 td=$&t4
        if t1 < t0
          let failures = failures + 1
        end
        if t5 < t4
          let failures = failures + 1
        end
        let delays[0] = (t1 - t0) * 1e12
        let delays[1] = (t2 - t1) * 1e12
        let delays[2] = (t3 - t2) * 1e12
        let delays[3] = (t4 - t3) * 1e12
        let delays[4] = (t5 - t4) * 1e12
        let iring = 1
        meas tran iring avg i(vring) from=$&tstart to=$&tend
        if iring > 0
          let failures = failures + 1
        end
        let ring_power_mw = -iring * @vring[dc] * 1e3
      end
    end
    destroy all
    let point = point + 1
  end

  if flo[band] > 0
    let period = 1 / flo[band]
  end
  let band = band + 1
end

* band table
let kvco = (fhi - flo) / (0.4 * @vsup[dc]) / 1e6
let f_b0_lo_mhz = flo[0] / 1e6
let f_b0_mid_mhz = fmid[0] / 1e6
let f_b0_hi_mhz = fhi[0] / 1e6
let f_b1_lo_mhz = flo[1] / 1e6
let f_b1_mid_mhz = fmid[1] / 1e6
let f_b1_hi_mhz = fhi[1] / 1e6
let f_b2_lo_mhz = flo[2] / 1e6
let f_b2_mid_mhz = fmid[2] / 1e6
let f_b2_hi_mhz = fhi[2] / 1e6
let f_b3_lo_mhz = flo[3] / 1e6
let f_b3_mid_mhz = fmid[3] / 1e6
let f_b3_hi_mhz = fhi[3] / 1e6
let f_b4_lo_mhz = flo[4] / 1e6
let f_b4_mid_mhz = fmid[4] / 1e6
let f_b4_hi_mhz = fhi[4] / 1e6
let f_b5_lo_mhz = flo[5] / 1e6
let f_b5_mid_mhz = fmid[5] / 1e6
let f_b5_hi_mhz = fhi[5] / 1e6
let f_b6_lo_mhz = flo[6] / 1e6
let f_b6_mid_mhz = fmid[6] / 1e6
let f_b6_hi_mhz = fhi[6] / 1e6
let f_b7_lo_mhz = flo[7] / 1e6
let f_b7_mid_mhz = fmid[7] / 1e6
let f_b7_hi_mhz = fhi[7] / 1e6
let kvco_b0_mhz_v = kvco[0]
let kvco_b1_mhz_v = kvco[1]
let kvco_b2_mhz_v = kvco[2]
let kvco_b3_mhz_v = kvco[3]
let kvco_b4_mhz_v = kvco[4]
let kvco_b5_mhz_v = kvco[5]
let kvco_b6_mhz_v = kvco[6]
let kvco_b7_mhz_v = kvco[7]

* least overlap of adjacent bands, as a share of the narrower span
let overlap_pct = 1e9
let b = 0
while b < 7
  let span0 = fhi[b] - flo[b]
  let span1 = fhi[b + 1] - flo[b + 1]
  let narrow = span0
  if span1 < span0
    let narrow = span1
  end
  let share = 100 * (fhi[b] - flo[b + 1]) / narrow
  if share < overlap_pct
    let overlap_pct = share
  end
  let b = b + 1
end

let tap_delay0_ps = delays[0]
let tap_delay1_ps = delays[1]
let tap_delay2_ps = delays[2]
let tap_delay3_ps = delays[3]
let tap_delay4_ps = delays[4]
let fmin_mhz = flo[0] / 1e6
let fmax_mhz = fhi[7] / 1e6
print fmin_mhz fmax_mhz overlap_pct
print tap_delay0_ps tap_delay1_ps tap_delay2_ps tap_delay3_ps tap_delay4_ps ring_power_mw
print f_b0_lo_mhz f_b0_mid_mhz f_b0_hi_mhz f_b1_lo_mhz f_b1_mid_mhz f_b1_hi_mhz
print f_b2_lo_mhz f_b2_mid_mhz f_b2_hi_mhz f_b3_lo_mhz f_b3_mid_mhz f_b3_hi_mhz
print f_b4_lo_mhz f_b4_mid_mhz f_b4_hi_mhz f_b5_lo_mhz f_b5_mid_mhz f_b5_hi_mhz
print f_b6_lo_mhz f_b6_mid_mhz f_b6_hi_mhz f_b7_lo_mhz f_b7_mid_mhz f_b7_hi_mhz
print kvco_b0_mhz_v kvco_b1_mhz_v kvco_b2_mhz_v kvco_b3_mhz_v
print kvco_b4_mhz_v kvco_b5_mhz_v kvco_b6_mhz_v kvco_b7_mhz_v
print failures
.endc
.end
