# Knob given twice
block test_block
supply 3.3 V
clock 40 MHz
choose caz 1 pF
choose tail_current 200 uA

choose caz 2 pF
