# Logic: a target just below band 0 locked outside the window instead of setting oor

The first full run of the logic bench (`python3 -m logic.bench`) failed two sweep points, N = 8 with the target 0.5 and 1.0 MHz below band 0's bottom edge on the tt table at -40 °C, and the case with the target 10 % below band 0. All three locked, with vctrl settled at 0.299·VDD, just outside the control window.

The three binary trials count bands 4, 2 or 6, and one odd band, so band 0 is never counted. When every trial is fast, the search keeps band 1 and checks its lower edge, which fails, and moves to band 0. The first logic then checked the edge of band 0 that faces band 1, as it does after a move between the two counted bands that bracket the target. For band 0 that is its upper edge, which passed, and the loop was released with the target below band 0's reach.

After a move, the logic now checks the edge facing the old band only when the new band was counted during the search, because only then is the target known to lie on that side. A move onto band 0 checks its lower edge, so a target beyond band 0 sets oor. The reversed-move rule is unchanged and still catches a gap between counted bands.
