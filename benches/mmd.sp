mmd modulus sweep at the highest input frequency

.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include ../build/cells/div_tspc.spice
.include ../build/cells/div23.spice
.include ../spice/mmd.spice

.param vdd=1.2
.param fin=1.5e9
.param tedge=50p
.param code=0
.param pulsed=0

* clock through 50 ohm and a kit inverter
* the modulus runs take the pulse's own waveform from a behavioural source, which sets no
* breakpoints, so the solver does not restart with short steps at the pulse's four corners in
* every cycle; the 600 MHz run keeps the pulse source and its extra points, which move its
* power by up to 0.8 % and its fb edges by about 1 ps
vdd vdd 0 {vdd}
vmmd vddmmd 0 {vdd}
vclk pclk 0 pulse(0 {vdd} {1-pulsed} {tedge} {tedge} {0.5/fin-tedge} {1/fin})
bclk src 0 v = {pulsed} > 0.5 ? v(pclk) : {vdd} * max(0, min(1, min((time*{fin} - floor(time*{fin})) / ({tedge*fin}), (({0.5 + tedge*fin}) - time*{fin} + floor(time*{fin})) / ({tedge*fin}))))
rclk src srcr 50
xdrv tap srcr vdd 0 sg13g2_inv_2

* modulus code
vn3 ndiv3 0 {vdd}
vn2 ndiv2 0 {vdd*floor(code/4)}
vn1 ndiv1 0 {vdd*(floor(code/2)-2*floor(code/4))}
vn0 ndiv0 0 {vdd*(code-2*floor(code/2))}

xdut tap ndiv3 ndiv2 ndiv1 ndiv0 fb vddmmd 0 mmd

* pfd clock pins
cw_fb fb 0 2f
xload1 q1 qn1 fb vdd vdd vdd 0 sg13g2_dfrbp_1
xload2 q2 qn2 fb vdd vdd vdd 0 sg13g2_dfrbp_1

.control
set num_threads=1
let fin = 1.5e9
alterparam fin = $&fin
let errors = 0
let modulus = 8
let periods = 3
while modulus < 16
  let code = modulus - 8
  alterparam code = $&code
  rusage time
  reset
  let step = 1 / (50 * fin)
  let stop = (12 + (periods + 1) * modulus) / fin

  * the TSPC nodes float at DC, so start from uic and skip the first fb
  * period, which the chain needs to leave an arbitrary start state
  * the fifth fb edge has come within 4N + 7.4 input cycles at tt, ss_hot and ff_cold,
  * so the run ends at 4N + 12
  tran $&step $&stop uic

  let ratio = 0
  let worst = 0
  let found = 1
  let k = 0
  while k < periods
    let first = k + 2
    let second = k + 3
    let edge_a = -1
    let edge_b = -1
    meas tran edge_a when v(fb)={vdd/2} rise=$&first
    meas tran edge_b when v(fb)={vdd/2} rise=$&second
    if edge_a < 0 or edge_b < 0
      let found = 0
    else
      let count = (edge_b - edge_a) * fin
      let ratio = ratio + count / periods
      if abs(count - modulus) > worst
        let worst = abs(count - modulus)
      end
    end
    let k = k + 1
  end

  if found = 0 or worst > 0.05
    let errors = errors + 1
    let ratio = ratio * found
  end
  echo div$&modulus = $&ratio
  let modulus = modulus + 1
end

let fmax = fin / 1e6
echo fmax_ok_mhz = $&fmax

* power and fb edges at 600 MHz, N = 12
let fin = 600e6
alterparam fin = $&fin
alterparam code = 4
alterparam pulsed = 1
rusage time
reset
let step = 1 / (50 * fin)
* the fourth fb edge has come within 43 input cycles at tt, ss_hot and ff_cold
let stop = 48 / fin
tran $&step $&stop uic
let edge_a = -1
let edge_b = -1
let fb_down = -1
let fb_lo = -1
let fb_hi = -1
let fb_hi2 = -1
let fb_lo2 = -1
meas tran edge_a when v(fb)={vdd/2} rise=2
meas tran edge_b when v(fb)={vdd/2} rise=4
meas tran fb_down when v(fb)={vdd/2} fall=1 td=$&edge_a
meas tran fb_hi2 when v(fb)={0.8*vdd} fall=1 td=$&edge_a
meas tran fb_lo2 when v(fb)={0.2*vdd} fall=1 td=$&edge_a
meas tran fb_lo when v(fb)={0.2*vdd} rise=1 td=$&fb_down
meas tran fb_hi when v(fb)={0.8*vdd} rise=1 td=$&fb_down
if edge_a < 0 or edge_b < 0 or fb_down < 0 or fb_lo < 0 or fb_hi < 0 or fb_hi2 < 0 or fb_lo2 < 0
  echo "fb edges not found at 600 MHz"
  let errors = errors + 1
else
  meas tran mmd_current avg i(vmmd) from=$&edge_a to=$&edge_b
  meas tran mmd_volts avg v(vddmmd) from=$&edge_a to=$&edge_b
  let mmd_power_mw = -mmd_current * mmd_volts * 1e3
  let fb_rise_ps = (fb_hi - fb_lo) * 1e12
  let fb_fall_ps = (fb_lo2 - fb_hi2) * 1e12
  let fb_high_ns = (fb_down - edge_a) * 1e9
  echo mmd_power_mw = $&mmd_power_mw
  echo fb_rise_ps = $&fb_rise_ps
  echo fb_fall_ps = $&fb_fall_ps
  echo fb_high_ns = $&fb_high_ns
end
echo n_errors = $&errors
rusage time
.endc

.end
