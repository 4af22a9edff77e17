# outbuf taper and duty shift

A four-stage taper (0.5u/1u, 1.5u/3u, 4.5u/9u, 12u/30u) met the edge limit easily (53 ps rise and 36 ps fall at tt) but shifted the duty cycle by 1.3 points at tt and 2.2 points at ss_hot. A wider PMOS in the last stage made the rise slower, because the third-stage NMOS then had to discharge a larger gate. The two fixed input stages already have the stronger PMOS at a ratio of 2, so the kit does not need the usual ratio of 2.5 to 3 for equal delays.

The buffer was cut to three stages with a last stage of 8u/16u, about fan-out 6 into the eight clock pins and 100 fF of wire. Edges stay under 80 ps and the shift under 0.6 points at every corner and crossing (benches/outbuf.sp, run by hand). A last stage of 10u/20u was slower, because the second stage is fixed in size. The sweep scripts are in build/runs/div/.
