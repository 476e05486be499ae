# File opened inside a value
block test_block
supply 3.3 V
clock 40 MHz
choose caz [open spec_open_marker w] pF
