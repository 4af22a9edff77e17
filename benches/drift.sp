drift bench: band picked at one end of the temperature range, control voltage that holds the target at the other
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
vctl vctrl 0 {vfrac*vdd}

* band code
vb2 band2 0 {b2*vdd}
vb1 band1 0 {b1*vdd}
vb0 band0 0 {b0*vdd}
vbb2 bandb2 0 {(1-b2)*vdd}
vbb1 bandb1 0 {(1-b1)*vdd}
vbb0 bandb0 0 {(1-b0)*vdd}

* oscillator
xbias vctrl vdd vn vp vdd 0 bias
xring vn vp band2 band1 band0 bandb2 bandb1 bandb0 tap0 tap1 tap2 tap3 tap4 vdd 0 ring

* divider and output buffer inputs
xdiv tap0 vdd 0 tap_dummy_div
xout tap2 vdd 0 tap_dummy_out

* pump current sources as gate load, two unit legs of each polarity
vpn pumpn 0 0.1
vpp pumpp 0 {vdd-0.1}
xpn1 pumpn vn 0 0 sg13_lv_nmos w=8u l=0.5u ng=2
xpn2 pumpn vn 0 0 sg13_lv_nmos w=8u l=0.5u ng=2
xpp1 pumpp vp vdd vdd sg13_lv_pmos w=24u l=0.5u ng=4
xpp2 pumpp vp vdd vdd sg13_lv_pmos w=24u l=0.5u ng=4

.ic v(xring.node0)=0

.control
set num_threads=1
let supply = @vsup[dc]
let vh = 0.5 * supply
let temps = vector(2)
let temps[0] = -40
let temps[1] = 125
let fmid = vector(16)
let failures = 0
let freq = 0

* the band code and the control voltage go onto their sources, because a
* reset after alterparam reloads the kit's libraries, about 1 s a run; a run
* too short for a slower ring gets a second one that ends 10 periods after
* its 5th rise, with the period taken from its rises 3 to 5, then one of 42
* periods of the step's period, all at the same step, and a run is never
* repeated at the length it already had; the margin covers a ring that is
* still slowing down after its start
let tnow = 27
let period = 2n

* band table at VDD/2 at both ends of the temperature range
let side = 0
while side < 2
  let tnow = temps[side]
  let band = 0
  while band < 8
    let bit2 = floor(band / 4)
    let bit1 = floor(band / 2) - 2 * bit2
    let bit0 = band - 2 * floor(band / 2)
    foreach bit 2 1 0
      let level = bit$bit * supply
      alter vb$bit dc = $&level
      let level = supply - level
      alter vbb$bit dc = $&level
    end
    alter vctl dc = $&vh
    let tstep = period / 45
    let length = 13.5 * period
    let attempt = 0
    while attempt < 3
      option temp = $&tnow
      tran $&tstep $&length
      let tstart = -1
      let tend = -1
      meas tran tstart when v(tap0)=$&vh rise=5
      meas tran tend when v(tap0)=$&vh rise=13
      let attempt = attempt + 1
      if tend < 0
        if attempt < 3
          let rise_c = -1
          if tstart > 0
            meas tran rise_c when v(tap0)=$&vh rise=3
          end
          let previous = length
          let length = 42 * period
          if attempt = 1
            if rise_c > 0
              let length = tstart + 5 * (tstart - rise_c)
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
    if tstart > 0
      if tend > 0
        let freq = 8 / (tend - tstart)
      end
    end
    if freq = 0
      echo "meas failed at band $&band, $&tnow C"
      let failures = failures + 1
    else
      let period = 1 / freq
    end
    let fmid[8 * side + band] = freq
    destroy all
    let band = band + 1
  end
  let period = 2n
  let side = side + 1
end

* drift of each band at VDD/2, percent a kelvin over -40 to 125 C
let band = 0
while band < 8
  let cold = fmid[band]
  let hot = fmid[8 + band]
  let drift_pct_k = 100 * (hot - cold) / (0.5 * (hot + cold)) / 165
  echo band = $&band
  print drift_pct_k
  let band = band + 1
end

* pick the band at one end as the search would, then hold the target at the other
let side = 0
while side < 2
  let tpick = temps[side]
  let tnow = temps[1 - side]
  let target = 400e6
  while target < 601e6
    let pick = 0
    let b = 0
    while b < 7
      if fmid[8 * side + b] <= target
        let pick = b
        if fmid[8 * side + b + 1] <= target
          let pick = b + 1
        else
          if fmid[8 * side + b + 1] - target < target - fmid[8 * side + b]
            let pick = b + 1
          end
        end
      end
      let b = b + 1
    end
    let bit2 = floor(pick / 4)
    let bit1 = floor(pick / 2) - 2 * bit2
    let bit0 = pick - 2 * floor(pick / 2)
    foreach bit 2 1 0
      let level = bit$bit * supply
      alter vb$bit dc = $&level
      let level = supply - level
      alter vbb$bit dc = $&level
    end

    * secant search on the control voltage from the middle of the window,
    * starting from the band's frequency at the holding temperature; the
    * first step takes the frequency to move by 1.1 times itself over the
    * supply, about what the vco bench measures over the window, and the
    * search stops within 0.1 % of the target
    let v_a = 0.5
    let f_a = fmid[8 * (1 - side) + pick]
    let v_b = 0.5 + (target - f_a) / (1.1 * f_a)
    if v_b < 0.1
      let v_b = 0.1
    end
    if v_b > 0.9
      let v_b = 0.9
    end
    let f_b = 0
    let period = 1 / target
    let step = 0
    while step < 4
      let level = v_b * supply
      alter vctl dc = $&level
      let tstep = period / 45
      let length = 14 * period
      let attempt = 0
      while attempt < 3
        option temp = $&tnow
        tran $&tstep $&length
        let tstart = -1
        let tend = -1
        meas tran tstart when v(tap0)=$&vh rise=5
        meas tran tend when v(tap0)=$&vh rise=13
        let attempt = attempt + 1
        if tend < 0
          if attempt < 3
            let rise_c = -1
            if tstart > 0
              meas tran rise_c when v(tap0)=$&vh rise=3
            end
            let previous = length
            let length = 42 * period
            if attempt = 1
              if rise_c > 0
                let length = tstart + 5 * (tstart - rise_c)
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
      let f_b = 0
      if tstart > 0
        if tend > 0
          let f_b = 8 / (tend - tstart)
        end
      end
      destroy all
      if f_b = 0
        echo "meas failed in the search at $&tnow C"
        let failures = failures + 1
        let f_a = 0
        let step = 4
      else
        let period = 1 / f_b

        * a slope that is not positive means a measurement went wrong, so
        * fall back to a step of 100 % of the frequency per VDD; two points at the
        * same clamped control voltage give no slope either
        let slope = f_b
        if abs(v_b - v_a) > 1e-6
          let slope = (f_b - f_a) / (v_b - v_a)
        end
        if slope <= 0
          let slope = f_b
        end
        let v_next = v_b + (target - f_b) / slope
        if v_next < 0.1
          let v_next = 0.1
        end
        if v_next > 0.9
          let v_next = 0.9
        end
        let v_a = v_b
        let f_a = f_b
        let v_b = v_next
        let step = step + 1
        if abs(f_a - target) < 1e-3 * target
          let step = 4
        end
      end
    end
    let target_mhz = target / 1e6
    let vctrl_frac = v_a
    let f_end_mhz = f_a / 1e6

    * a search that lost the ring or ended more than 1 % off the target
    * prints an impossible control voltage, so the row fails
    let miss = abs(f_a - target) / target
    if miss > 0.01
      let vctrl_frac = -1
    end
    echo picked at $&tpick C, held at $&tnow C
    print target_mhz pick vctrl_frac f_end_mhz
    let target = target + 200e6
  end
  let side = side + 1
end
print failures
rusage time
.endc
.end
