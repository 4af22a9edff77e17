# Model: the ring's jitter share depends on where the kicks land

At ss_hot the ring's share of the jitter (rj_ring_ps of the model bench, on the schematic) is 12.68 ps with the kicks split over two runs as the bench places them. The same two runs with every kick 1/40 of a cycle later give 10.52 ps, and one run of 24 kicks, as the bench placed them before the split, gives 10.22 ps. The three used the stage noise and the loop of the bench's own run at ss_hot, so only the kick phases differ. At tt the same change of plan moves ring_free_running_1mhz_dbc by 0.2 dB, against 1.9 dB at ss_hot.

| figure at ss_hot | bench's plan | 1/40 cycle later | one run of 24 kicks |
|---|---|---|---|
| rj_ring_ps | 12.68 | 10.52 | 10.22 |
| ring_free_running_1mhz_dbc | -91.39 | -93.01 | -93.27 |
| isf_max_rad_per_fc | 0.0386 | 0.0361 | 0.0362 |
| isf_mean_rad_per_fc | -0.0012 | -0.0019 | -0.0029 |

The ring's share is found from the sensitivity at 16 points of the cycle, interpolated linearly between 24 kick phases that lie up to 0.07 of a cycle apart. The sensitivity peaks sharply at the edges, so the values at the 16 points, and the flicker noise they carry, depend on which phases the kicks hit. The mean over the cycle is small beside the peak (-0.001 to -0.003 rad/fC against 0.036 to 0.039), so it is the figure that moves most.

The ring's share at ss_hot is therefore known to about 10 to 13 ps. The jitter row misses by more than that, because the bias lines give 38.5 ps, and rj_ps moves only from 40.1 to 40.8 ps over the three plans. A denser plan around the edges would narrow the spread and has not been tried.
