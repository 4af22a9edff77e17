# Ring: tap spacing at bands 0 and 7

The taps bench measures each tap's rise against the next tap's fall. For a ring of identical stages that
interval departs from a tenth of the period by exactly the tap's own duty error, so a spacing error that is
alike on all five taps is the duty cycle at which the tap buffer's input cell slices the ring node. The
tap_spacing row (at most 1 %) therefore asks for a tap duty within 1 point of 50 % at bands 0 and 7 at every
corner.

## The ring node

The starved node does not swing from rail to rail, and it rises faster than it falls. Hand runs of the taps
bench's circuit (extracted ring of b93692b, vctrl at VDD/2 through the ideal unit legs, node2 over its last
six cycles) gave:

| corner | band | period (ps) | node swing (V) | duty at VDD/2 | equal-time threshold | rise, fall at VDD/2 (V/ns) |
|---|---|---|---|---|---|---|
| tt | 0 | 2907 | 0.196 to 1.013 | 52.12 % | 632 mV (0.527 VDD) | 1.28, 0.76 |
| tt | 7 | 1074 | 0.217 to 1.067 | 53.07 % | 651 mV (0.543 VDD) | 3.93, 2.21 |
| ss_hot | 0 | 3687 | 0.164 to 0.976 | 51.70 % | 597 mV (0.524 VDD) | 1.09, 0.64 |
| ss_hot | 7 | 1472 | 0.169 to 1.028 | 52.30 % | 611 mV (0.536 VDD) | 3.04, 1.77 |
| ff_cold | 0 | 2132 | 0.261 to 1.024 | 53.26 % | 673 mV (0.534 VDD) | 1.45, 0.95 |
| ff_cold | 7 | 750 | 0.274 to 1.081 | 53.71 % | 685 mV (0.544 VDD) | 4.93, 2.80 |

The threshold at which the node is high for half the period is 10 to 19 mV higher at band 7 than at band 0.
The tap duty moves by 59 to 80 points for each volt of threshold, so no single static threshold can centre
both bands. The former cell (7.5u/0.13u over 1.75u/0.13u, driver 12u/5u) sliced the node as if at 650, 620
and 691 mV at band 0 and at 640, 614 and 686 mV at band 7 (tt, ss_hot, ff_cold), which left band 0 at
-1.11, -1.34 and -1.29 points and band 7 at +0.65, -0.18 and -0.07 points.

## Levers

A change of threshold moves both bands by about the same number of points. A fixed delay between the tap's
rise and fall moves band 7 2.5 to 2.8 times as far as band 0, because band 7's period is that much shorter.
The fix needs both: a threshold about 25 mV lower and the tap's rise delayed by about 20 ps against its fall.
Tap duty errors in points, from hand runs with the tap cells resized in the extracted netlist:

| tap cell | tt b0 | tt b7 | ss_hot b0 | ss_hot b7 | ff_cold b0 | ff_cold b7 |
|---|---|---|---|---|---|---|
| former cell | -1.11 | +0.65 | -1.34 | -0.18 | -1.29 | -0.07 |
| input nmos 2.5u | +0.55 | +3.27 | +0.51 | +2.65 | +0.44 | +2.63 |
| driver pmos 6u | -2.02 | -1.17 | -2.29 | -1.93 | -2.21 | -1.93 |
| input nmos at L = 0.26u | +0.85 | +2.31 | | | | |
| input pmos at L = 0.26u | +2.02 | +6.68 | +1.25 | +4.85 | | |
| 5.5u/0.13u over 1.2u/0.3u, driver nmos 7.5u | -0.06 | -0.15 | -1.29 | -2.68 | +0.31 | -0.13 |
| 5.5u/0.13u over 1.2u/0.2u, driver nmos 6.5u | +0.13 | +0.97 | -0.67 | -0.82 | +0.33 | +0.67 |
| 7.15u/0.13u over 1.6u/0.2u, driver nmos 8u | -0.18 | +0.67 | -0.87 | -0.90 | -0.03 | +0.38 |

A wider short input nmos lowers the threshold but also speeds the fall at the driver's input, which advances
the tap's rise, so band 7 moves further than band 0. A narrower input pmos does the same through the rise at
the driver's input. The short devices have a higher threshold voltage than longer ones in this kit, so a longer
input nmos lowers the cell's threshold while its weaker full-on current slows the fall at the driver's input.
It is the one lever found that moves band 0 about as far as band 7. A longer pmos is much stronger near its
threshold and was not usable. The driver's nmos over pmos delays the tap's rise against its fall, which pulls
band 7 down.

Every delay of this kind is longer at ss_hot than at tt, while the node needs less of it there, so the corners
cannot all be centred. With the cell chosen, tt and ff_cold sit above 50 % at band 7 and ss_hot below it.

## Range

The input cell loads the ring node. The first drawing (5.55u/0.13u over 1.2u/0.2u at four fingers, driver
nmos 6.5u, commit 74fa73a) held the tap spacing within 0.92 %, but its smaller gate area made the ring faster
and took vco_fmin_margin at ff_cold to 386.7 MHz against 380 (signoff sim of the vco bench), with
vco_fmax_margin at 762.6 MHz. Band 0 at ff_cold gained more than band 7 at ss_hot, so added load alone could
not bring band 0 below 380 MHz without taking band 7 below 750 MHz. A larger cell slows band 0 more than band 7. At 7.35u over 1.65u (driver nmos 8u) the
range held with vco_fmax_margin at 750.1 MHz and vco_fmin_margin at 377.8 MHz (signoff sim of the vco bench),
and 7.15u over 1.6u gives 751.5 and 378.8 MHz.

## Result

The fixed-threshold cell below has been replaced by a tap buffer that slices the node at its mean (doc note
tap-buffer-ff-hot-duty), which does not need the node's equal-time threshold. The signoff run of
signoff/ring.toml on f92ccdf (extracted ring) gives:

| corner | band 0 | band 7 |
|---|---|---|
| tt | 0.08 to 0.10 % | 0.06 to 0.08 % |
| ss_hot | 0.22 to 0.24 % | 0.18 to 0.20 % |
| ff_cold | 0.09 to 0.11 % | 0.13 to 0.14 % |

With the fixed-threshold cell (7.15u/0.13u over 1.6u/0.2u, driver 12u/8u) the same run gave 0.13 to 0.71 %
at tt, 0.84 to 0.91 % at ss_hot and 0.00 to 0.42 % at ff_cold.

## Earlier attempts

These were made on the former cell, each with the taps bench at every corner.

| change | band 0 | band 7 |
|---|---|---|
| none | 1.00 to 1.12 % | 0.06 to 0.73 % |
| tap input nmos 1.5 um (1.75) | 1.66 to 1.94 % | 0.38 to 1.20 % |
| tap input nmos 2.0 um | 0.33 to 0.67 % | 0.91 to 1.72 % |
| tap input pmos 7.0 um (7.5) | 0.61 to 0.86 % | 0.50 to 1.32 % |
| tap input pmos 8.0 um | 1.35 to 1.68 % | 0.16 to 0.65 % |
| vp line copy 237 of 240 fingers, unit legs matched within 0.2 % | 1.00 to 1.29 % | 0.06 to 0.73 % |

With the bias whose cascode gates follow the lines, band 0 missed at every corner: 1.07 to 1.12 % at tt,
1.31 to 1.36 % at ss_hot and 1.25 to 1.30 % at ff_cold (signoff/ring.toml in the CI run of 45c753d). Band 0's
error followed the unit legs' p/n ratio. With only the taps bench's pmos leg set back to the former ratios (in
a scratch copy of the bench) it gave 0.89, 0.94 and 1.11 %. A vp line copy widened from 240 to 244 fingers gave
0.94, 1.19 and 1.07 % with the range held (379.7 and 753.8 MHz), but the pmos leg stayed 1.2 % below the nmos
leg at ss_hot, so it was not kept.
