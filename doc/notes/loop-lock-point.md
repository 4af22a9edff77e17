# In-lock runs: vn bends between the table's points

An in-lock settling run started at the lock vctrl interpolated from the tuning table (0.5664 V at tt, band 1) drifted by about 36 ps a cycle from its start (hand run of the loop bench at tt). The operating point gave vn = 0.4790 V at that vctrl, against 0.4786 V from the straight line between the table's points at 0.48 and 0.60 V, and the 0.4 mV runs the oscillator 0.18 % fast.

The block run of the bench now reads vn at the interpolated lock point from the bias itself, and the lock point is moved so that vn matches (0.5647 V at tt). The correction is applied within the table segment that holds the lock point and falls to zero at its two table points, which were measured exactly.
