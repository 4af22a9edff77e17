# Bias: vp pole too slow with vp fed from vn

In the first bias the vp replica was fed from vn, so a change of vctrl reached vp only after the vn pole (the whole ring and pump NMOS gate load on a 4-unit diode) and then the vp pole (the PMOS gate load on an 8-unit diode). The bias bench at tt gave 73 MHz from vctrl to vn but only 32 MHz to vp, too close to the 30 MHz limit for the slow corner.

A second copy of the vctrl current (M35) now feeds its own 4-unit diode (vq), which carries no ring load, and vq drives the 12 NMOS units that feed a 12-unit PMOS diode. The bench on the final bias gave 82 MHz to vn and 67 MHz to vp at tt, 54 MHz to vp at ss_hot and 79 MHz at ff_cold. The cost is about 100 uA more bias current.
