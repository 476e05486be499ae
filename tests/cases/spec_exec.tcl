# Shell command after valid lines
block test_block
supply 3.3 V
clock 40 MHz
temps -40 27 125 C
corners tt ss ff sf fs
limit delay <= 6 ns
exec touch spec_exec_marker /tmp/floz_spec_exec_marker
