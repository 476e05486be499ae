# Upper case knob name
block test_block
supply 3.3 V
clock 40 MHz
choose Caz 1 pF
