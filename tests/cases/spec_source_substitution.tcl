# Another file read inside a value
block test_block
supply 3.3 V
clock [source spec_minimal.tcl] MHz
