divider of 2k over 1k from 3 V
v1 a 0 3
r1 a b 2k
r2 b 0 1k
.control
set num_threads=1
op
let vout = v(b)
let iout_ua = -i(v1)*1e6
print vout iout_ua
.endc
.end
