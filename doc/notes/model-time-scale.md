# Model: step responses in seconds overflow

The first continuous-form step response was built with the transfer function in seconds and farads, so its coefficients spanned about 1e-30 to 1e30. The control package's step response of the design point (Icp·Kvco/N = 470 A·Hz/V, 22 kΩ, 24 pF, 0.5 pF, 60 MHz bias pole) returned the step at t = 0 and NaN at every later sample, with an overflow warning from the matrix exponential.

The continuous form is now built on a time axis in reference periods, which keeps every coefficient near one, and the response is scaled back to seconds. The step responses that the figures use come from the sampled loop, which propagates the 4 by 4 state matrix over one reference period at a time and has no such range problem.
