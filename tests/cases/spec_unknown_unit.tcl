# Lower case farad prefix
block test_block
supply 3.3 V
clock 40 MHz
choose caz 1 pf
