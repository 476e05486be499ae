# Last line continued into nothing
block test_block
supply 3.3 V
clock 40 MHz
corners tt ss \