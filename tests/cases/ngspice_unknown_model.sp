divider with a device of an unknown model
v1 a 0 3
r1 a b 2k
m1 b a 0 0 nokit_nfet w=1u l=1u
.control
set num_threads=1
op
let vout = v(b)
print vout
.endc
.end
