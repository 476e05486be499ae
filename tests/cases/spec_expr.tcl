# Arithmetic
block test_block
supply 3.3 V
clock 40 MHz
expr {1 + 1}
