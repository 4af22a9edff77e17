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
.include ../build/schematic/ring.spice

.param vfrac=0.5 b2=1 b1=1 b0=1 full=0 sch=0

* supplies
vsup vdd 0 {vdd}
vctl vctrl 0 {vfrac*vdd}

* band code
vb2 band2 0 {b2*vdd}
vb1 band1 0 {b1*vdd}
vb0 band0 0 {b0*vdd}
vbb2 bandb2 0 {(1-b2)*vdd}
vbb1 bandb1 0 {(1-b1)*vdd}
vbb0 bandb0 0 {(1-b0)*vdd}

* oscillator, the same ring from its schematic for the ratio of their
* frequencies, or for the unstarved run the ring with its legs fully on;
* the reset after alterparam full or sch builds only the ring of that run
.if (sch == 1)
xbias vctrl vdd vn vp vdd 0 bias
xring vn vp band2 band1 band0 bandb2 bandb1 bandb0 tap0 tap1 tap2 tap3 tap4 vdd 0 ring_schematic
.elseif (full == 0)
xbias vctrl vdd vn vp vdd 0 bias
xring vn vp band2 band1 band0 bandb2 bandb1 bandb0 tap0 tap1 tap2 tap3 tap4 vdd 0 ring
.else
vvn vn 0 {vdd}
vvp vp 0 0
xring vn vp vdd vdd vdd 0 0 0 tap0 tap1 tap2 tap3 tap4 vdd 0 ring
.endif

* divider and output buffer inputs
xdiv tap0 vdd 0 tap_dummy_div
xout tap2 vdd 0 tap_dummy_out

* pump current sources as gate load, two unit legs of each polarity, with
* their drains held where the ring holds its source nodes
vpn pumpn 0 0.1
vpp pumpp 0 {vdd-0.1}
xpn1 pumpn vn 0 0 sg13_lv_nmos w=8u l=0.5u ng=2
xpn2 pumpn vn 0 0 sg13_lv_nmos w=8u l=0.5u ng=2
xpp1 pumpp vp vdd vdd sg13_lv_pmos w=24u l=0.5u ng=4
xpp2 pumpp vp vdd vdd sg13_lv_pmos w=24u l=0.5u ng=4

* an unbalanced start so the ring does not sit at its metastable point
.ic v(xring.node0)=0

.control
set num_threads=1
let supply = @vsup[dc]
let vh = 0.5 * supply
let flo = vector(8)
let fmid = vector(8)
let fhi = vector(8)
let ilo = vector(8)
let ihi = vector(8)
let imid = 0
let iplo = 0
let ipmid = 0
let iphi = 0
let failures = 0
let delays = vector(5)

* the step of each band comes from band 0 at its slowest, and later bands
* use the previous band's low point, which is always slower
let period = 5n

let band = 0
while band < 8
  let bit2 = floor(band / 4)
  let bit1 = floor(band / 2) - 2 * bit2
  let bit0 = band - 2 * floor(band / 2)
  alterparam b2 = $&bit2
  alterparam b1 = $&bit1
  alterparam b0 = $&bit0

  * the band code and the control voltage also go onto their sources, so
  * that a run needs no reset, which reloads the kit's libraries (about 1 s);
  * band 0 runs at 16 to 20 steps a cycle at the top of the window, where
  * its figures move by up to 0.8 % with the path to the operating point, so
  * band 0 keeps a reset before each run
  foreach bit 2 1 0
    let level = bit$bit * supply
    alter vb$bit dc = $&level
    let level = supply - level
    alter vbb$bit dc = $&level
  end
  let tstop = 14 * period
  let tstep = period / 50
  let bound = period

  let point = 0
  while point < 3
    let frac = 0.3 + 0.2 * point
    alterparam vfrac = $&frac
    let level = frac * supply
    alter vctl dc = $&level

    * settle 4 cycles and measure over the next 8, which end near 12.5
    * periods; the run ends 13.5 periods of the point below, which is slower
    let length = 13.5 * bound
    let attempt = 0
    while attempt < 3
      if band = 0
        rusage time
        reset
      end
      tran $&tstep $&length
      let tstart = -1
      let tend = -1
      meas tran tstart when v(tap0)=$&vh rise=5
      meas tran tend when v(tap0)=$&vh rise=13
      let attempt = attempt + 1
      if tend < 0
        if attempt < 3

          * a band slower than the one before it is run again to 10 periods
          * after its 5th rise, with the period taken from its rises 3 to 5;
          * as a band in order, it takes its step from the nearest slower band
          * measured so far, or from that period if there is none; without
          * those rises it gets a run of 42 periods of its step's period, and
          * no run is repeated at the same length
          let rise_c = -1
          if tstart > 0
            meas tran rise_c when v(tap0)=$&vh rise=3
          end
          let previous = length
          let length = 3 * tstop
          if attempt = 1
            if rise_c > 0
              let own = (tstart - rise_c) / 2
              let length = tstart + 10 * own
              if point = 0
                let slower = 0
                let other = 0
                while other < band
                  if flo[other] < 1 / own
                    if flo[other] > slower
                      let slower = flo[other]
                    end
                  end
                  let other = other + 1
                end
                let tstep = own / 50
                if slower > 0
                  let tstep = 1 / (50 * slower)
                end
                let tstop = 14 * own
              end
            end
          end
          if length = previous
            let attempt = 3
          else
            destroy all
          end
        end
      else
        let attempt = 3
      end
    end
    let freq = 0
    let ileg = 0
    let ipleg = 0
    if tstart > 0
      if tend > 0
        let freq = 8 / (tend - tstart)
        meas tran ileg avg i(vpn) from=$&tstart to=$&tend
        meas tran ipleg avg i(vpp) from=$&tstart to=$&tend
      end
    end
    if freq = 0
      echo "meas failed at band $&band point $&point"
      let failures = failures + 1
    else
      let bound = 1 / freq
    end

    * unit leg current, from the two pump legs of each polarity; the ring's unit leg is five times their size
    let ileg = -ileg * 5 / 2
    let ipleg = ipleg * 5 / 2
    if point = 0
      let flo[band] = freq
      let ilo[band] = ileg
      let iplo = ipleg
    end
    if point = 1
      let fmid[band] = freq
      let imid = ileg
      let ipmid = ipleg
    end
    if point = 2
      let fhi[band] = freq
      let ihi[band] = ileg
      let iphi = ipleg
    end

    * tap-to-tap delays at band 7, middle of the window
    if band = 7
      if point = 1
        let t0 = -1
        let t1 = -1
        let t2 = -1
        let t3 = -1
        let t4 = -1
        let t5 = -1
        meas tran t0 when v(tap0)=$&vh rise=6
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
      end
    end
    destroy all
    let point = point + 1
  end

  if flo[band] > 0
    let period = 1 / flo[band]
  end

  * unit leg currents at the window ends, as the bias gives them
  if band = 0
    let i_leg_lo_ua = ilo[0] * 1e6
    let i_leg_mid_ua = imid * 1e6
    let i_leg_hi_ua = ihi[0] * 1e6
    let ip_leg_lo_ua = iplo * 1e6
    let ip_leg_mid_ua = ipmid * 1e6
    let ip_leg_hi_ua = iphi * 1e6
    print i_leg_lo_ua i_leg_mid_ua i_leg_hi_ua ip_leg_lo_ua ip_leg_mid_ua ip_leg_hi_ua
  end
  let band = band + 1
end

* ring with its legs fully on, band 7; it runs at 2.9 to 3.4 times band 7
* at the top of the window, so the run ends 16 of its periods at 2.8 times,
* and is repeated at 8 ns if its 15th rise is missing
alterparam full = 1
alterparam vfrac = 0.5
let tstep = 1 / (50 * 3e9)
let length = 8n
if fhi[7] > 0
  let length = 16 / (2.8 * fhi[7])
  if length > 8n
    let length = 8n
  end
end
let attempt = 0
while attempt < 2
  rusage time
  reset
  tran $&tstep $&length
  let tstart = -1
  let tend = -1
  meas tran tstart when v(tap0)=$&vh rise=7
  meas tran tend when v(tap0)=$&vh rise=15
  let attempt = attempt + 1
  if tend < 0
    if attempt < 2
      destroy all
      let length = 8n
    end
  else
    let attempt = 2
  end
end
let f_unstarved_mhz = 0
if tstart > 0
  if tend > 0
    let f_unstarved_mhz = 8 / (tend - tstart) / 1e6
  end
end
if f_unstarved_mhz = 0
  echo "meas failed on the unstarved ring"
  let failures = failures + 1
end
print f_unstarved_mhz
destroy all

* the schematic ring at bands 0 and 7 at VDD/2, for the ratio of the
* ring's frequency to its schematic's; its measures are not in may_fail,
* so a missing rise voids the run; the run is 16.5 periods of the drawn ring,
* because the scaled ring's schematic runs slower than its drawing
alterparam full = 0
alterparam sch = 1
alterparam vfrac = 0.5
foreach band 0 7
  let bit = floor($band / 4)
  alterparam b2 = $&bit
  let bit = floor($band / 2) - 2 * floor($band / 4)
  alterparam b1 = $&bit
  let bit = $band - 2 * floor($band / 2)
  alterparam b0 = $&bit
  rusage time
  reset
  let tstep = 1 / (50 * fmid[$band])
  let length = 16.5 / fmid[$band]
  tran $&tstep $&length
  meas tran sch_start when v(tap0)=$&vh rise=5
  meas tran sch_end when v(tap0)=$&vh rise=13
  let ratio_band$band = fmid[$band] * (sch_end - sch_start) / 8
  print ratio_band$band
  destroy all
end

* fixed part of the period from the two leg currents of each band,
* T = T0 + K / I, and the current-controlled share at VDD/2
let tlo = 1 / flo
let thi = 1 / fhi
let t0 = (ihi * thi - ilo * tlo) / (ihi - ilo)
let share = 1 - fmid * t0
let kvco = (fhi - flo) / (0.4 * @vsup[dc]) / 1e6

let b = 0
while b < 8
  let f_lo_mhz = flo[b] / 1e6
  let f_mid_mhz = fmid[b] / 1e6
  let f_hi_mhz = fhi[b] / 1e6
  let t0_ps = t0[b] * 1e12
  let s_mid = share[b]
  let kvco_mhz_v = kvco[b]
  echo band = $&b
  print f_lo_mhz f_mid_mhz f_hi_mhz kvco_mhz_v t0_ps s_mid
  let b = b + 1
end
let fmin_mhz = flo[0] / 1e6
let fmax_mhz = fhi[7] / 1e6
print fmin_mhz fmax_mhz

* overlap of each pair of adjacent bands, as a share of the narrower span;
* a band whose top stays below its lower neighbour's top does not continue
* the range, and counts by how far it falls short
let b = 0
while b < 7
  let span0 = fhi[b] - flo[b]
  let span1 = fhi[b + 1] - flo[b + 1]
  let narrow = span0
  if span1 < span0
    let narrow = span1
  end
  let overlap_pct = 100 * (fhi[b] - flo[b + 1]) / narrow
  if fhi[b + 1] < fhi[b]
    let overlap_pct = 100 * (fhi[b + 1] - fhi[b]) / narrow
  end
  echo bands = $&b
  print overlap_pct
  let b = b + 1
end

* lock points: the search keeps the bracketing band whose frequency at
* VDD/2 is nearer the target
let target = 400e6
while target < 601e6
  let lock_band = 0
  let b = 0
  while b < 7
    if fmid[b] <= target
      let lock_band = b
      if fmid[b + 1] <= target
        let lock_band = b + 1
      else
        if fmid[b + 1] - target < target - fmid[b]
          let lock_band = b + 1
        end
      end
    end
    let b = b + 1
  end
  let target_mhz = target / 1e6
  let s_lock = 1 - target * t0[lock_band]
  print target_mhz lock_band s_lock
  let target = target + 50e6
end

let tap_delay0_ps = delays[0]
let tap_delay1_ps = delays[1]
let tap_delay2_ps = delays[2]
let tap_delay3_ps = delays[3]
let tap_delay4_ps = delays[4]
print tap_delay0_ps tap_delay1_ps tap_delay2_ps tap_delay3_ps tap_delay4_ps
print failures
rusage time
.endc
.end
