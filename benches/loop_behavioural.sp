Behavioural charge-pump loop at N = 12 with the real loop filter

.param vdd=1.2
.param fref=50meg n=12 tfirst=5n
.param icp=24u kvco=250meg
.param rlf=22k c1lf=24p c2lf=0.5p
.param treset=250p
.param twopi=6.283185307179586

* the band whose span holds 600 MHz, which it reaches at vctrl = 0.62 V
.param fmin=535meg

* preset release, phase step and frequency step
.param trelease=320n tphase=4.01u dphase=200p tfreq=6.01u

* oscillator phase chosen so that fb lags the first reference edge after
* release by 2 ns, with the oscillator free at vc1 = VDD/2 until then
.param f0={fmin + kvco*(vdd/2 - 0.3*vdd)}
.param phi0={n*16 - (tfirst + 16/fref + 2n)*f0}

.func hi(x) {0.5*(1 + tanh((x - vdd/2)/0.02))}

* reference clock
* phase and frequency steps are placed mid-cycle, where the clock is flat
Bpsi psi 0 v={fref*(time - tfirst) - dphase*fref*u(time - tphase) + 0.005*fref*uramp(time - tfreq)}
Bref refsrc 0 v={vdd/2*(1 + tanh(100*sin(twopi*v(psi))))}
Rref refsrc ref 50
Cref ref 0 20f

* oscillator, phase in cycles on a 1 F capacitor
Bvco 0 phi i={max(fmin + kvco*(v(vctrl) - 0.3*vdd), 1meg)}
Cphi phi 0 1
Bout outsrc 0 v={vdd/2*(1 + tanh(8*sin(twopi*v(phi))))}
Rout outsrc out 50
Cout out 0 20f

* divider by n
* fb is taken from the oscillator phase, so each fb rise coincides with
* every n-th output rise and the edge is as steep as the output edge
Bdiv fbsrc 0 v={vdd/2*(1 + tanh(8*n*sin(twopi*v(phi)/n)))}
Rfb fbsrc fb 50
Cfb fb 0 20f

* edge pulses
Rrefdelay ref refdelay 1k
Crefdelay refdelay 0 50f
Bsetup setup 0 v={hi(v(ref))*(1 - hi(v(refdelay)))}
Rfbdelay fb fbdelay 1k
Cfbdelay fbdelay 0 50f
Bsetdn setdn 0 v={hi(v(fb))*(1 - hi(v(fbdelay)))}

* detector latches
Bup uptarget 0 v={vdd*(1 - hi(v(rst)))*(v(setup) + (1 - v(setup))*hi(v(up)))}
Rup uptarget up 1k
Cup up 0 5f
Bdn dntarget 0 v={vdd*(1 - hi(v(rst)))*(v(setdn) + (1 - v(setdn))*hi(v(dn)))}
Rdn dntarget dn 1k
Cdn dn 0 5f

* reset path through a matched delay line
* in lock both latches rise together and the and gate adds about 4 ps,
* so the line is shorter than treset by that much
Band andsrc 0 v={vdd*hi(v(up))*hi(v(dn))}
Rline andsrc linein 50
Tline linein 0 lineout 0 z0=50 td={treset - 4p}
Rterm lineout 0 50
Brst rst 0 v={2*v(lineout)}

* charge pump with the window's compliance
Ven en 0 pwl(0 0 {trelease} 0 {trelease + 100p} {vdd})
Bcp 0 vctrl i={icp*hi(v(en))*(hi(v(up))*0.5*(1 + tanh((0.7*vdd + 0.03 - v(vctrl))/0.01))
+ - hi(v(dn))*0.5*(1 + tanh((v(vctrl) - 0.3*vdd + 0.03)/0.01)))}

* loop filter
Rlf vctrl vc1 {rlf}
C1 vc1 0 {c1lf}
C2 vctrl 0 {c2lf}

* preset of vc1 at VDD/2
Vpreset preset 0 {vdd/2}
Vhold hold 0 pwl(0 {vdd} {trelease} {vdd} {trelease + 100p} 0)
Spreset vc1 preset hold 0 preset_switch
.model preset_switch sw vt={vdd/2} vh=0.1 ron=2k roff=1e12

* tight tolerances because a loose reltol leaves up to 0.6 mV of charge error
* on c2 at each pump pulse, which shows as ps of phase noise
.options method=trap reltol=1e-5 vntol=1e-9 abstol=1e-15

.ic v(vc1)={vdd/2} v(vctrl)={vdd/2} v(phi)={phi0} v(up)=0 v(dn)=0

.csparam n={n}
.csparam vdd={vdd}
.csparam trelease={trelease}
.csparam tphase={tphase}
.csparam dphase={dphase}
.csparam tfreq={tfreq}
.csparam rlf={rlf}
.csparam c1lf={c1lf}
.csparam c2lf={c2lf}
.csparam gain={icp*kvco/n}

.control
set num_threads=1
save v(ref) v(fb) v(out) v(up) v(dn) v(vctrl)

* 600 MHz needs at least 50 steps a cycle, so the step is held to 20 ps
tran 20p 11u 0 20p uic

* reset pulse in lock
meas tran up_pulse trig v(up) val=0.6 rise=1 td=10.5u targ v(up) val=0.6 fall=1 td=10.5u
meas tran dn_pulse trig v(dn) val=0.6 rise=1 td=10.5u targ v(dn) val=0.6 fall=1 td=10.5u
meas tran vctrl_final avg v(vctrl) from=10u to=11u
let up_pulse_ps = up_pulse*1e12
let dn_pulse_ps = dn_pulse*1e12
print up_pulse_ps dn_pulse_ps vctrl_final

* edges and lock figures in python, run from build/runs/beh
set wr_singlescale
set wr_vecnames
wrdata loop_behavioural.txt v(ref) v(fb) v(out)
set n = "$&n"
set vdd = "$&vdd"
set trelease = "$&trelease"
set tphase = "$&tphase"
set dphase = "$&dphase"
set tfreq = "$&tfreq"
set rlf = "$&rlf"
set c1lf = "$&c1lf"
set c2lf = "$&c2lf"
set gain = "$&gain"
shell python3 ../../../txpll/measure.py loop loop_behavioural.txt --n $n --vdd $vdd --release $trelease --phase-step $tphase --step-size $dphase --freq-step $tfreq --r $rlf --c1 $c1lf --c2 $c2lf --gain $gain
rusage time
.endc

.end
