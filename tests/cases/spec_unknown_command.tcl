# Word outside the vocabulary
block test_block
supply 3.3 V
clock 40 MHz
voltage 3.3 V
