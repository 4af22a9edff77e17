taps bench: tap spacing of the ring alone at band 0 and band 7, vctrl at VDD/2
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.param vdd=1.2
.include ../build/cells/ring_stage.spice
.include ../build/cells/tap_buf.spice
.include ../build/cells/tap_dummy_div.spice
.include ../build/cells/tap_dummy_out.spice
.include ../spice/ring.spice

.param b2=0 b1=0 b0=0

* unit-leg currents that the bias dc bench gives at vctrl = VDD/2 (tt 30.83 and
* 30.57 uA, ss_hot 24.43 and 23.81 uA, ff_cold 38.53 and 38.54 uA), picked by the
* corner's supply because the corners differ in it
.param ileg_n={vdd < 1.17 ? 24.43u : (vdd > 1.23 ? 38.53u : 30.83u)}
.param ileg_p={vdd < 1.17 ? 23.81u : (vdd > 1.23 ? 38.54u : 30.57u)}

* supplies
vsup vdd 0 {vdd}

* band code
vb2 band2 0 {b2*vdd}
vb1 band1 0 {b1*vdd}
vb0 band0 0 {b0*vdd}
vbb2 bandb2 0 {(1-b2)*vdd}
vbb1 bandb1 0 {(1-b1)*vdd}
vbb0 bandb0 0 {(1-b0)*vdd}

* leg bias
* each line comes from a unit-leg replica whose drain an ideal amplifier holds
* 0.1 V from its rail, as the bias holds its own and the ring holds sn and sp;
* the amplifier's output stays between the rails, since unbounded it lets the
* operating point latch with the replica off, and the 1 uF holds it at its
* operating point, so the lines are stiff
iln vdd dn {ileg_n}
xrn dn vn 0 0 sg13_lv_nmos w=40u l=0.5u ng=10
cdn dn 0 1u
bvn vn 0 v = {vdd} / 2 * (1 + tanh(1000 * (v(dn) - 0.1)))
ilp dp 0 {ileg_p}
xrp dp vp vdd vdd sg13_lv_pmos w=120u l=0.5u ng=20
cdp dp 0 1u
bvp vp 0 v = {vdd} / 2 * (1 + tanh(1000 * (v(dp) - {vdd} + 0.1)))

* ring alone
xring vn vp band2 band1 band0 bandb2 bandb1 bandb0 tap0 tap1 tap2 tap3 tap4 vdd 0 ring

* divider and output buffer inputs
xdiv tap0 vdd 0 tap_dummy_div
xout tap2 vdd 0 tap_dummy_out

* an unbalanced start so the ring does not sit at its metastable point
.ic v(xring.node0)=0

.control
set num_threads=1
let supply = @vsup[dc]
let vh = 0.5 * supply
let failures = 0
let period = vector(2)
let spacing = vector(10)

* the ten tap edges of a cycle in ring order, from a tap0 rise; edge e is on
* tap e mod 5, rising for even e, and tap k's rise is the edge rise_edge[k]
let rise_edge = vector(5)
let rise_edge[0] = 0
let rise_edge[1] = 6
let rise_edge[2] = 2
let rise_edge[3] = 8
let rise_edge[4] = 4

* an uneven spacing left by the start decays slowly at band 0 (to 0.02 point
* by cycle 24 at tt, 0.065 at ff_cold) and is gone by cycle 5 at band 7; the
* bench averages 4 cycles, an even count because the step leaves a two-cycle
* pattern, after 24 cycles at band 0 and 10 at band 7; each run lasts to 1.5
* bounds on the period after its last cycle, the bound being that of the
* extracted ring at its slowest corner (0.45 of the speed that the vco bench
* gave at ss_hot with wire estimates, 3.02 and 1.54 ns)
let cycles = 4
let point = 0
while point < 2
  let band = 7 * point
  let bit = point
  alterparam b2 = $&bit
  alterparam b1 = $&bit
  alterparam b0 = $&bit
  rusage time
  reset
  let settle = 24
  let bound = 7n
  let tstep = 20p
  if band = 7
    let settle = 10
    let bound = 3.5n
    let tstep = 8p
  end
  let length = (settle + cycles + 1.5) * bound
  tran $&tstep $&length

  let first = -1
  let last = -1
  let from_rise = settle + 1
  let to_rise = settle + cycles + 1
  meas tran first when v(tap0)=$&vh rise=$&from_rise
  meas tran last when v(tap0)=$&vh rise=$&to_rise
  if first < 0 or last < 0
    let failures = failures + 1
    let cycle_time = 1
  else
    let cycle_time = (last - first) / cycles
  end
  let period[point] = cycle_time

  * every cycle's chain must close on the next tap0 rise within a
  * twentieth of the period, or its edges are not in ring order
  let delays = vector(10) * 0
  let cycle = 0
  while cycle < cycles
    let which = from_rise + cycle
    let edges = vector(11) * 0 - 1
    let mark = -1
    meas tran mark when v(tap0)=$&vh rise=$&which
    let edges[0] = mark
    let e = 1
    while e < 11
      let tap = e - 5 * floor(e / 5)
      let start = edges[e - 1]
      let mark = -1
      if start > 0
        if e - 2 * floor(e / 2) = 0
          meas tran mark when v(tap$&tap)=$&vh rise=1 td=$&start
        else
          meas tran mark when v(tap$&tap)=$&vh fall=1 td=$&start
        end
      end
      let edges[e] = mark
      let e = e + 1
    end
    let next = -1
    let which = which + 1
    meas tran next when v(tap0)=$&vh rise=$&which
    if vecmin(edges) < 0 or next < 0
      let failures = failures + 1
    else
      if abs(edges[10] - next) > 0.05 * cycle_time
        let failures = failures + 1
      end
      let e = 0
      while e < 10
        let delays[e] = delays[e] + (edges[e + 1] - edges[e]) / cycles
        let e = e + 1
      end
    end
    let cycle = cycle + 1
  end

  * tap k rise against tap k+1 fall
  let k = 0
  while k < 5
    let e = rise_edge[k]
    let spacing[5 * point + k] = 100 * abs(delays[e] - cycle_time / 10) / cycle_time
    let k = k + 1
  end
  destroy all
  let point = point + 1
end

if failures > 0
  echo "tap edges not found or out of ring order"
end

* a run with a missing or misplaced edge prints no spacing, so the row fails
let point = 0
while point < 2
  let band = 7 * point
  let period_ps = period[point] * 1e12
  echo band = $&band
  if failures = 0
    echo period_ps = $&period_ps
    let k = 0
    while k < 5
      let spacing_error_pct = spacing[5 * point + k]
      echo spacing_error_pct = $&spacing_error_pct
      let k = k + 1
    end
  end
  let point = point + 1
end
rusage time
.endc
.end
