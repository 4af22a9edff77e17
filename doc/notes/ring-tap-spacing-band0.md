# Ring: tap spacing at band 0 with the scaled ring's leg current

With the leg current that the range needs (38.3 µA a unit leg at VDD/2 at ff_cold, against 71.6 µA for five
times the first bias), band 0 at ff_cold gives a tap spacing error of 1.07 to 1.12 % against 1 %, the same
on all five taps (signoff run of signoff/ring.toml, spec only). Every other case stays within 0.97 %. Because
the error is alike on every tap, it is the high and low times of the ring nodes at band 0's slow edges as the
tap input cell slices them, not a skew between taps.

Three attempts were made by hand, each with the taps bench at every corner.

| change | band 0 | band 7 |
|---|---|---|
| none | 1.00 to 1.12 % | 0.06 to 0.73 % |
| tap input nmos 1.5 µm (1.75) | 1.66 to 1.94 % | 0.38 to 1.20 % |
| tap input nmos 2.0 µm | 0.33 to 0.67 % | 0.91 to 1.72 % |
| tap input pmos 7.0 µm (7.5) | 0.61 to 0.86 % | 0.50 to 1.32 % |
| tap input pmos 8.0 µm | 1.35 to 1.68 % | 0.16 to 0.65 % |
| vp line copy 237 of 240 fingers, unit legs matched within 0.2 % | 1.00 to 1.29 % | 0.06 to 0.73 % |

The first four rows used the bias's leg currents before the last change. A threshold that helps band 0
moves band 7 the other way, so the input cell's threshold alone cannot hold both bands. The fix is the one
that the duty budget asks for: the tap input cell placed where the ring node's high and low times are equal at
every corner at bands 0 and 7. Until then tap_spacing stays in signoff/pending with these figures.

With the bias whose cascode gates follow the lines, band 0 misses at every corner: 1.07 to 1.12 % at tt,
1.31 to 1.36 % at ss_hot and 1.25 to 1.30 % at ff_cold (signoff/ring.toml in the CI run of 45c753d). The
taps bench takes its unit-leg currents from the bias dc bench, and at VDD/2 the pmos leg went from 0.95 %
above the nmos leg at tt to 0.85 % below it. With the pmos leg alone set back to the former ratios (tt
31.12 µA, ss_hot 24.66 µA and ff_cold 39.03 µA against the nmos legs' 30.83, 24.43 and 38.53 µA), band 0
gave 0.89, 0.94 and 1.11 % (signoff sim of the taps bench at each corner on a scratch copy), which is the
former result. Band 0's error therefore follows the legs' ratio. A vp line copy about 1.7 % stronger in the
bias would restore that ratio. It also moves the pmos legs and with them the band plan's frequencies, where
vco_fmin_margin (379.1 MHz against 380) and vco_fmax_margin (752.3 MHz against 750) are within 0.9 and 2.3 MHz,
so it was tried in a scratch copy first.

A fourth attempt widened the vp line copy M29 from 240 to 244 fingers (+1.7 %) in a scratch copy. The unit
legs at VDD/2 became 30.83 and 31.02 µA (n, p) at tt, 24.43 and 24.14 µA at ss_hot and 38.53 and 39.13 µA at
ff_cold (signoff sim of the bias dc bench), and with those currents band 0 gave 0.94 % at tt, 1.19 % at
ss_hot and 1.07 % at ff_cold (signoff sim of the taps bench). vco_fmin at ff_cold rose to 379.7 MHz and
vco_fmax at ss_hot to 753.8 MHz (signoff sim of the vco bench), so the margins held. The copy alone cannot
set the ratio at ss_hot, where the pmos leg stays 1.2 % below the nmos leg, so it was not kept.

