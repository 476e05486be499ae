# File opened for writing
block test_block
supply 3.3 V
clock 40 MHz
temps 27 C
open /tmp/floz_spec_open_marker w
