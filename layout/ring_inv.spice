* inverter of the ring stage's fast branch, for the first layout trial
.subckt ring_inv in out vdd vss
XM1 out in vdd vdd sg13_lv_pmos w=12.6u l=0.13u ng=12 m=1
XM2 out in vss vss sg13_lv_nmos w=4.5u l=0.13u ng=12 m=1
.ends
