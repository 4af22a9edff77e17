# Ring frequency and its leg current

The ring's period is T = T0 + K/(m·I_leg), and only the second part follows the bias. The share that does, s = 1 - f·T0, sets Kvco/f, and the loop's Icp·Kvco/N moves with it. The budget is s of at least 0.5 at every lock point and at most 1.6 between its largest and smallest value.

## First ring

The first ring had its switching pair and every load at L = 0.26 um, 84 um of PMOS band-switch diffusion on sp, and band legs that added starving W/L behind one fixed switching pair. With ideal unit-leg currents at tt it ran 302, 474 and 664 MHz at band 0 (6, 12 and 24 uA) and 829 to 1050 MHz at band 7 (6 to 48 uA), with an unstarved speed of 998 MHz. At band 7 and 12 uA the source node sn peaked at 0.11 V, so the legs sat in triode and the switching pair set the speed. s fell from 0.53 at band 0 to 0.13 at band 7, and Kvco spread from 178 to 807 MHz/V.

## Shared switching pair at minimum length

The first redesign kept one switching pair per stage, now at minimum length (2u/5.6u), with unit legs of 2u/0.5u and 6u/0.5u and band legs cut at the rail. The unstarved ring rose to 2.2 GHz at tt, but the band code lost its effect: at 5 uA a unit band 7 ran 628 MHz against 567 MHz at band 0, 11 % more frequency for 117 % more leg. Band 0 at 10.8 uA a unit, the same total leg current as band 7 at 5 uA, ran 951 MHz. The added legs sat in triode behind a switching pair that did not grow with them.

## Band slices

Each band leg now brings its own switching pair, so a stage is four starved inverters in parallel (6, 1, 2 and 4 units) whose legs are cut at the rails by the band code. The ratio of leg to switch is the same at every band. With the same per-unit sizes as above (0.25u/0.7u switches and 2u/0.5u legs a unit), band 7 ran 1.78 times band 0 at 5 uA a unit and 1.50 times at 20 uA. Wider legs (4u/0.5u and 12u/0.5u a unit) raised the ratio at 10 uA from 1.52 to 1.71 at ss_hot without moving T0.

The ring core then drew about 0.6 mW at 600 MHz, well below the 2.0 mW that the jitter budget assumes, and its legs ran in weak inversion. Every switching device was widened three times (0.75u/2.1u a unit) and the legs twice (8u/0.5u and 24u/0.5u a unit). At ss_hot with ideal currents this gave:

| unit current | band 0 | band 7 |
|---|---|---|
| 15 uA | 378 MHz | |
| 30 uA | 633 MHz | 1048 MHz |
| 60 uA | | 1440 MHz |

T0 from these pairs is 0.51 ns at band 0 and 0.44 ns at band 7, so s is 0.74 at 500 MHz and 0.67 at 750 MHz. The unstarved ring runs 2.13 GHz at ss_hot.

These runs are hand decks with ideal unit currents into one NMOS and one PMOS replica (build/explore, not benches of the project).

## Vco bench

With the bias at commit 98661b9 the vco bench (schematic with wire estimates) gives T0 from the two window-end currents of each band, s at VDD/2, and s at the lock points (the nearer bracketing band at VDD/2 for 400 to 600 MHz):

| corner | T0, band 0 to band 7 | s at VDD/2, band 0 to band 7 | s at the lock points | Kvco, band 0 to band 7 | unstarved ring |
|---|---|---|---|---|---|
| tt | 461 to 522 ps | 0.82 to 0.57 | 0.69 to 0.82 | 428 to 628 MHz/V | 3186 MHz |
| ss_hot | 548 to 608 ps | 0.82 to 0.60 | 0.64 to 0.77 | 376 to 548 MHz/V | 2239 MHz |
| ff_cold | 464 to 589 ps | 0.78 to 0.39 | 0.67 to 0.81 | 478 to 570 MHz/V | 4403 MHz |

Over every lock point at the three corners s lies between 0.64 and 0.82, a ratio of 1.28. T0 is nearly the same in every band because each slice scales its switching pair with its legs.
