# Ring drift with temperature at a fixed band

At a fixed band and control voltage the ring must drift by at most 0.04 %/K, so that the band picked at one end of -40 to 125 C holds every target inside the window at the other end. The drift is the ring's own drift at a fixed leg current plus s times the leg current's coefficient.

## The ring at a fixed leg current

The first ring slowed by 0.065 to 0.15 %/K when hot, which a leg current rising with temperature (rhigh in R_s) could cancel. The minimum-length ring does the opposite. Its starved edges are slow, so each switching device turns on where its input crosses the source node plus a threshold, and the threshold falls by about 1 mV/K. The ring therefore runs faster when hot. With ideal unit currents at tt and 1.2 V (hand runs of the final slice stage, 8u/0.5u and 24u/0.5u legs a unit):

| unit current | band 0 at -40 / 27 / 125 C | band 7 at -40 / 27 / 125 C |
|---|---|---|
| 12 uA | 278 / 304 / 322 MHz | 578 / 673 / 876 MHz |
| 17 uA | 376 / 411 / 446 MHz | 732 / 833 / 1010 MHz |
| 23 uA | 484 / 529 / 581 MHz | 893 / 1000 / 1179 MHz |

That is +0.09 to +0.11 %/K at band 0 and +0.17 to +0.27 %/K at band 7. With s near 0.75 at band 0 and 0.6 at band 7 the leg current would need a coefficient of about -0.14 %/K (band 0) to -0.33 %/K (band 7) to cancel it. An earlier stage with half the switching width and 4u/0.5u legs drifted +0.15 and +0.21 %/K at 6.5 uA a unit.

## What the bias can give

R_s is a series mix of rppd (+170 ppm/K) and rhigh (-2300 ppm/K), so the leg current's coefficient can lie between about -0.017 %/K (rppd alone) and +0.23 %/K (rhigh alone). Neither end cancels a ring that speeds up when hot, and rppd alone is the least bad. The bias now uses rppd alone, and its leg current moves by -60 to +50 ppm/K over -40 to 125 C (bias_dc bench, at VDD/2).

The drift row therefore stays pending. A leg current with a share that falls with temperature, such as a part referenced to a gate-source voltage, would be needed, and it would have to keep the pump's current in the same ratio to the legs.
