divider swept from 0 to 1.5 V, written with wrdata
v1 a 0 0
r1 a b 2k
r2 b 0 1k
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
dc v1 0 1.5 0.5
wrdata out.dat v(a) v(b)
.endc
.end
