# Model: detector run too slow with the ring running

The first pump-and-detector run of the model bench held the whole oscillator (bias, ring, tap loads) on vn and vp, so the ring's 600 MHz edges set the time step. At tt, twelve reference cycles took 477 to 522 s for each N with four runs side by side, against the bench's 10 minutes for the whole corner.

The ring in that run only loads the bias lines. It is now five ring stages held still (inputs alternately low and high), which put the ring's own starving-leg devices on vn and vp but switch nothing. The run was also cut to eight cycles at a 50 ps maximum step, of which the first three are left out of the ripple fit. A single run at the N = 12 lock point then took 196 s at twelve cycles, and each of the five runs took 76 to 99 s at eight cycles, four side by side.

The ripple fit takes a line and the component at 50 MHz together, because a line fitted first over whole cycles takes part of the sine with it (0.3 % low on a test signal).

The run was later cut to five cycles with the first left out, and its gmin stepping is skipped (model note on the bench's run time).
