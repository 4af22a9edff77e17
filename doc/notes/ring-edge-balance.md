# Ring: unequal rise and fall delays

The tap-to-tap delays alternate between a fast falling and a slow rising tap edge. The vco bench at ss_hot (band 7, vctrl at VDD/2, bias 13611dd) gave 90, 155, 90, 155 and 90 ps. Two causes add up. The PMOS unit leg carries 17 to 19 % less than the NMOS unit leg at the drain voltages where the ring holds sp and sn (vco bench probes at every corner), so the pull-up is the slower edge. The tap buffer's input cell switches near 0.55 VDD to keep the duty cycle centred, so it sees a rising node later and a falling node earlier than VDD/2 would.

The output duty cycle is held by the input cell's threshold (doc note outbuf-duty-path), but the tap spacing that a multiphase output would need is not. At ss_hot the departure is about 33 ps, 2.7 % of the period, against the 1 % of the tap spacing row for the drawn ring. The leg match of the bias (row leg_match, 5 %) is the first fix. A PMOS switch of three times the NMOS, at the top of the allowed 2.5 to 3, is the second.

With the bias at commit 6632a68, whose unit legs match within 2 %, the vco bench gave 86.5 and 101.3 ps at tt, 109.5 and 148.6 ps at ss_hot and 61 and 71 ps at ff_cold (band 7, VDD/2). The departure from a tenth of the period is 0.8 %, 1.5 % and 1.5 %, so the input cell's raised threshold now accounts for most of it at the slow and fast corners.

## First ring

With the switching pair at 2.5u/5u the falling stage delay was longer than the rising one, so the tap-to-tap delays alternated between 119 ps and 94 ps at band 7 and VDD/2 (vco bench, tt), and 162 ps and 133 ps at ss_hot.
