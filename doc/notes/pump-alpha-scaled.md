# Pump: alpha for the scaled ring

The pump's sources sit on the ring's vp line, so with a five times wider unit leg the same pump devices give
a fifth of the old alpha. The scaled ring also runs about 1.46 times faster per unit of leg current, and the
leg current came down to about 0.7 of five times the old one for the range, so the loop gain fell further.
The pump's sources, replicas and sinks were widened 1.37 times at first (alpha 0.39 at trim code 4, pump
bench at tt), which left bw_min at ss_hot at 1.43 MHz against 1.5 (model bench). A further 1.2 times gives
alpha 0.46 at code 4 and a bandwidth of 2.18 to 2.56, 1.70 to 2.44 and 2.50 to 2.92 MHz at tt, ss_hot and
ff_cold with at most 1.29 dB of peaking (model bench). At this width pump_match missed at ff_cold (-3.46 %)
until the sinks were made 1 um long (doc note pump-match-ff-hot). It now holds within -1.26 %, -1.06 % and
-1.42 % at tt, ss_hot and ff_cold (pump bench), and alpha at code 4 is 0.461, 0.457 and 0.481.
