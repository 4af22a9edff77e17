# Ring speed limited by the tap input cell

With a tap_buf input cell of the same size as the ring switching pair (2.5u/5u at L = 0.26 um at the time), the ring could not reach the top of the range at ss_hot even with its legs fully on. Hand runs of five stages with ideal leg bias gave these band 7 frequencies:

| case | ss_hot, legs fully on | ss_hot, starved at 23 uA |
|---|---|---|
| input cell same as the stage | 587 MHz | 533 MHz |
| input cell at half the stage | 728 MHz | 664 MHz |
| input cell at a third of the stage | 796 MHz | 728 MHz |
| no tap buffer | 950 MHz | not run |

The stage-sized input cell doubles the load of each ring node, so the ring runs at about 60 % of its unloaded speed. Every ring node still drives exactly one stage and one tap_buf, so the loads stay matched whatever the input cell size. The input cell was therefore cut to a third of the stage (0.8u/1.6u at L = 0.26 um), which is still large enough to square the starved edge for the 1u/2u driver.

The runs are the explore decks in build/runs/osc (tt and ss_hot models, 1.14 V, 125 C), which use an ideal leg bias and are not benches of the project.

## Slice ring

The slice ring's switching devices total 9.75u (NMOS) and 27.3u (PMOS) a stage, and the input cell is 0.3u/1.5u, so the tap adds about 6 % of the gate width that each ring node drives. Its size is set by the duty cycle rather than by speed (doc note outbuf-duty-path). A P over N of 2.6u/0.4u cost about 8 % of frequency against 1.1u/0.4u in hand runs at tt.
