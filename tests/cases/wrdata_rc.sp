RC load on a sine source, written with wrdata for the reader tests
v1 a 0 sin(0 1 1meg)
r1 a b 1k
c1 b 0 1n
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 10n 100n
wrdata wrdata_rc.txt v(a) v(b) i(v1)
.endc
.end
