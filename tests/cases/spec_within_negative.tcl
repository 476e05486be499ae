# Negative bound for within
block test_block
supply 3.3 V
clock 40 MHz
limit offset within -0.001 mV
