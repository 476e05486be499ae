# Temperature listed twice
block test_block
supply 3.3 V
clock 40 MHz
temps -40 27 27 C
