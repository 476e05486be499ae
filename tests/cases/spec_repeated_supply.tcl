# Supply given twice
block test_block
supply 3.3 V
clock 40 MHz
temps 27 C
supply 5 V
