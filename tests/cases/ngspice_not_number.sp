divider that prints a word as a figure
v1 a 0 3
r1 a b 2k
r2 b 0 1k
.control
set num_threads=1
op
echo vout = high
.endc
.end
