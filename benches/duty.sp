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
xmmd tap0 vdd vdd 0 0 fb vdd 0 mmd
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

* start away from the metastable point, with the bias at its operating point
.ic v(xring.node0)=0 v(xring.node1)={vdd}

.control
set num_threads=1
let duty = vector(2)
let freq = vector(2)
let failures = 0

let point = 0
while point < 2
  if point = 0
    alterparam band = 0
    alterparam vfrac = 0.3
    let step = 80p
    let stop = 60n
  else
    alterparam band = 7
    alterparam vfrac = 0.7
    let step = 30p
    let stop = 24n
  end
  reset

  * a coarse run finds the settled period over cycles 8 to 12, so the main
  * run can take 40 steps a cycle and end 25 cycles after start
  tran $&step $&stop
  let rise_a = -1
  let rise_b = -1
  meas tran rise_a when v(clk_out)={vdd/2} rise=8
  meas tran rise_b when v(clk_out)={vdd/2} rise=12
  if rise_a < 0 or rise_b < 0
    let failures = failures + 1
    let period = stop / 12
  else
    let period = (rise_b - rise_a) / 4
  end
  let step = period / 40
  let stop = 25 * period
  tran $&step $&stop

  * mean duty over cycles 14 to 23
  let high = 0
  let k = 14
  while k < 24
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
  meas tran first when v(clk_out)={vdd/2} rise=14
  meas tran last when v(clk_out)={vdd/2} rise=24
  if first < 0 or last < 0
    let failures = failures + 1
  else
    let duty[point] = 100 * high / (last - first)
    let freq[point] = 10 / (last - first) / 1e6
  end
  let point = point + 1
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
  if failures > 0
    let duty_pct = 0
  end
  echo band = $&band
  echo f_mhz = $&f_mhz
  echo duty_pct = $&duty_pct
  let point = point + 1
end
.endc

.end
