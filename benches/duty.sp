output duty cycle of the ring through the output buffer at both ends of the tuning range

.lib cornerMOSlv.lib mos_tt_mismatch
.lib cornerRES.lib res_typ_mismatch
.lib cornerCAP.lib cap_typ_mismatch
.include ../build/cells/ring_stage.spice
.include ../build/cells/tap_buf.spice
.include ../build/cells/tap_dummy_div.spice
.include ../build/cells/tap_dummy_out.spice
.include ../build/cells/bias.spice
.include ../build/cells/div_tspc.spice
.include ../build/cells/div23.spice
.include ../build/cells/outbuf.spice
.include ../spice/ring.spice
.include ../spice/mmd.spice

.param vdd=1.2
.param vfrac=0.3 band=0

vsup vdd 0 {vdd}
vctl vctrl 0 {vfrac*vdd}

* band code
vb2 band2 0 {vdd*floor(band/4)}
vb1 band1 0 {vdd*(floor(band/2)-2*floor(band/4))}
vb0 band0 0 {vdd*(band-2*floor(band/2))}
vbb2 bandb2 0 {vdd-vdd*floor(band/4)}
vbb1 bandb1 0 {vdd-vdd*(floor(band/2)-2*floor(band/4))}
vbb0 bandb0 0 {vdd-vdd*(band-2*floor(band/2))}

* oscillator
xbias vctrl vdd vn vp vdd 0 bias
xring vn vp band2 band1 band0 bandb2 bandb1 bandb0 tap0 tap1 tap2 tap3 tap4 vdd 0 ring

* pump current sources as gate load, two unit legs of each polarity
vpn pumpn 0 0.1
vpp pumpp 0 {vdd-0.1}
xpn1 pumpn vn 0 0 sg13_lv_nmos w=8u l=0.5u ng=2
xpn2 pumpn vn 0 0 sg13_lv_nmos w=8u l=0.5u ng=2
xpp1 pumpp vp vdd vdd sg13_lv_pmos w=24u l=0.5u ng=4
xpp2 pumpp vp vdd vdd sg13_lv_pmos w=24u l=0.5u ng=4

* divider on tap0 at N = 12
* its supply rises only after the start, because its tspc nodes have no dc
* path while the clock rests and left some mismatch samples with no operating
* point
vdiv vdd_div 0 pwl(0 0 200p {vdd})
xmmd tap0 vdd_div vdd_div 0 0 fb vdd_div 0 mmd
* sg13g2_inv_2 has the clock input devices of the pfd's two flip-flops
cw_fb fb 0 10f
xfbload fbb fb vdd 0 sg13g2_inv_2

* output buffer on tap2 into the serializer
xout tap2 clk_out vdd 0 outbuf
* sg13g2_inv_8 has the clock input devices of eight sg13g2_dfrbp_1 and gives
* the outbuf edges within 1 ps of theirs, at a fraction of the run time
cw_out clk_out 0 100f
xserin serb clk_out vdd 0 sg13g2_inv_8
xsernext serc serb vdd 0 sg13g2_inv_8

* the ring starts from its operating point, where every node sits at the
* stages' threshold and the samples' mismatch sets it going within a few ns;
* nodes held at the rails for the operating point left the ring at ff, 1.26 V
* and 125 C in a slow mode near 60 MHz, in which every node creeps to the rail

.control
set num_threads=1
let duty = vector(2)
let tap_duty = vector(2)
let freq = vector(2)
let failures = 0
let band7_period = 0
let period = 0
let step = 0
let guess = 0
let target = 0
let pause = 0
let advance = 0
let limit = 0
let stage = 0
let rise_a = -1
let rise_b = -1
let reach = -1

let point = 1
while point > -1
  if point = 1
    alterparam band = 7
    alterparam vfrac = 0.7
    let first_rise = 10
  else
    alterparam band = 0
    alterparam vfrac = 0.3
    let first_rise = 14
  end
  let last_rise = first_rise + 10

  * band 7's coarse run (30 ps, rises 3 to 5, which came by 7.7 ns at ss_hot)
  * sets its main run's step to a fortieth of its period; band 0 runs at a
  * fixed 40 ps, because its duty error follows the absolute step at the
  * output edges, and pauses first at 24 times 3 band-7 periods plus 1 ns,
  * 2.1 to 6.1 ns after its 24th rise in the samples tried at each corner
  if point = 1
    let stage = 0
  else
    let stage = 1
    let guess = 5n
    if band7_period > 0
      let guess = 3 * band7_period + 1n
    end
  end

  * stage 0: coarse run, 1: main run
  while stage < 2
    if stage = 0
      let step = 30p
      let target = 5
      let pause = 8n
      let advance = 2n
      let limit = 24n
    else
      let target = last_rise
      if point = 1
        let step = period / 40
        let pause = rise_b + (last_rise - 4) * period
        let advance = period / 2
        let limit = 1.5 * (last_rise + 1) * period
      else
        let step = 40p
        let pause = last_rise * guess
        let advance = guess / 4
        let limit = 1.5 * last_rise * guess
      end
    end

    destroy all
    rusage time
    reset

    * source stepping alone takes a tenth of the default path's iterations,
    * which are mostly failing gmin steps; reset restores the deck's options
    option gminsteps=0

    * each run pauses a little after its target rise should have come, and
    * resumes in short steps until it has, so that no run is repeated
    * the first pause is meant to fall after the measured edges, because a
    * resumed run takes other time points (a coarse run paused before its
    * rise 5 moved that edge by 0.7 ps and the band-7 duty by 0.04 point)
    stop when time > $&pause
    tran $&step $&limit
    let reach = -1
    meas tran reach when v(clk_out)={vdd/2} rise=$&target
    while reach < 0 and pause < limit
      let pause = pause + advance
      delete all
      if pause < limit
        stop when time > $&pause
      end
      resume
      meas tran reach when v(clk_out)={vdd/2} rise=$&target
    end
    delete all

    if stage = 0
      let rise_a = -1
      let rise_b = -1
      meas tran rise_a when v(clk_out)={vdd/2} rise=3
      meas tran rise_b when v(clk_out)={vdd/2} rise=5
      if rise_a < 0 or rise_b < 0
        let failures = failures + 1
        let period = limit / 12
        let rise_b = 5 * period
      else
        let period = (rise_b - rise_a) / 2
      end
    end
    let stage = stage + 1
  end

  * band 0 settles slowly with the bias lines and is averaged over cycles
  * 14 to 23, band 7 over cycles 10 to 19
  let high = 0
  let k = first_rise
  while k < last_rise
    let up = -1
    let down = -1
    meas tran up when v(clk_out)={vdd/2} rise=$&k
    meas tran down when v(clk_out)={vdd/2} fall=1 td=$&up
    if up < 0 or down < 0
      let failures = failures + 1
    else
      let high = high + down - up
    end
    let k = k + 1
  end
  let first = -1
  let last = -1
  meas tran first when v(clk_out)={vdd/2} rise=$&first_rise
  meas tran last when v(clk_out)={vdd/2} rise=$&last_rise
  if first < 0 or last < 0
    let failures = failures + 1
  else
    let duty[point] = 100 * high / (last - first)
    let freq[point] = 10 / (last - first) / 1e6
    if point = 1
      let band7_period = (last - first) / 10
    end

    * tap2 over the same ten cycles, from the fall that leads clk_out's rise
    * first_rise through the output buffer to the one that leads rise
    * last_rise, so the search for the first fall starts half a period early
    let tap_high = 0
    let mark = -1
    let tap_from = first - (last - first) / 20
    meas tran mark when v(tap2)={vdd/2} fall=1 td=$&tap_from
    let tap_first = mark
    let cycle = 0
    while cycle < 10
      let tap_up = -1
      let tap_down = -1
      if mark > 0
        meas tran tap_up when v(tap2)={vdd/2} rise=1 td=$&mark
      end
      if tap_up > 0
        meas tran tap_down when v(tap2)={vdd/2} fall=1 td=$&tap_up
      end
      if tap_up < 0 or tap_down < 0
        let failures = failures + 1
        let mark = -1
      else
        let tap_high = tap_high + tap_down - tap_up
        let mark = tap_down
      end
      let cycle = cycle + 1
    end
    if mark > 0 and tap_first > 0
      let tap_duty[point] = 100 * tap_high / (mark - tap_first)
    else
      let failures = failures + 1
    end
  end
  destroy all
  let point = point - 1
end

if failures > 0
  echo "duty edges not found"
end

* one figure for each case, band 0 at 0.3 VDD and band 7 at 0.7 VDD
let point = 0
while point < 2
  let band = 7 * point
  let f_mhz = freq[point]
  let duty_pct = duty[point]
  echo band = $&band
  * a sample with a missing edge prints no duty, so the row has no value there and fails
  if failures = 0
    echo f_mhz = $&f_mhz
    echo duty_pct = $&duty_pct
    let tap2_duty_pct = tap_duty[point]
    echo tap2_duty_pct = $&tap2_duty_pct
  end
  let point = point + 1
end
rusage time
.endc

.end
