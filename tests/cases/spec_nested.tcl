# Vocabulary inside a substitution
block test_block
supply 3.3 V
clock 40 MHz
limit delay <= [choose delay_knob 6 ns] ns
