outbuf edges, duty shift and power at 600 MHz into the serializer clock pins

.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include ../build/cells/tap_buf.spice
.include ../build/cells/tap_dummy_div.spice
.include ../build/cells/outbuf.spice

.param vdd=1.2
.param fin=600e6
.param tedge=50p

vdd vdd 0 {vdd}
vbuf vddbuf 0 {vdd}

* tap2 as the ring drives it
vclk src 0 pulse(0 {vdd} 0 {tedge} {tedge} {0.5/fin-tedge} {1/fin})
rclk src node 50
xtap node tap vdd 0 tap_buf
xdummy tap vdd 0 tap_dummy_div
cw_tap tap 0 4f

xdut tap out vddbuf 0 outbuf

* serializer clock pins
cw_out out 0 100f
xser0 q0 qn0 out vdd vdd vdd 0 sg13g2_dfrbp_1
xser1 q1 qn1 out vdd vdd vdd 0 sg13g2_dfrbp_1
xser2 q2 qn2 out vdd vdd vdd 0 sg13g2_dfrbp_1
xser3 q3 qn3 out vdd vdd vdd 0 sg13g2_dfrbp_1
xser4 q4 qn4 out vdd vdd vdd 0 sg13g2_dfrbp_1
xser5 q5 qn5 out vdd vdd vdd 0 sg13g2_dfrbp_1
xser6 q6 qn6 out vdd vdd vdd 0 sg13g2_dfrbp_1
xser7 q7 qn7 out vdd vdd vdd 0 sg13g2_dfrbp_1

.control
set num_threads=1
let period = 1 / 600e6
let step = period / 100
let stop = 14 * period
tran $&step $&stop

* edges
meas tran rise_lo when v(out)={0.2*vdd} rise=6
meas tran rise_hi when v(out)={0.8*vdd} rise=6
meas tran fall_hi when v(out)={0.8*vdd} fall=6
meas tran fall_lo when v(out)={0.2*vdd} fall=6
let rise_ps = (rise_hi - rise_lo) * 1e12
let fall_ps = (fall_lo - fall_hi) * 1e12

* duty over four cycles, input and output
meas tran in_up when v(tap)={vdd/2} rise=6
meas tran in_down when v(tap)={vdd/2} fall=7
meas tran in_next when v(tap)={vdd/2} rise=10
meas tran out_up when v(out)={vdd/2} rise=6
meas tran out_down when v(out)={vdd/2} fall=7
meas tran out_next when v(out)={vdd/2} rise=10
let in_period = (in_next - in_up) / 4
let out_period = (out_next - out_up) / 4
let duty_in_pct = 100 * ((in_down - in_up) / in_period - floor((in_down - in_up) / in_period))
let duty_out_pct = 100 * ((out_down - out_up) / out_period - floor((out_down - out_up) / out_period))
let duty_shift_pct = duty_out_pct - (100 - duty_in_pct)

* power over four whole cycles
meas tran buf_current avg i(vbuf) from=$&in_up to=$&in_next
meas tran buf_volts avg v(vddbuf) from=$&in_up to=$&in_next
let outbuf_power_mw = -buf_current * buf_volts * 1e3
echo rise_ps = $&rise_ps
echo fall_ps = $&fall_ps
echo duty_in_pct = $&duty_in_pct
echo duty_out_pct = $&duty_out_pct
echo duty_shift_pct = $&duty_shift_pct
echo outbuf_power_mw = $&outbuf_power_mw
rusage time
.endc

.end
