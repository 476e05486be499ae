# No supply
block test_block
clock 40 MHz
temps -40 27 125 C
corners tt ss ff
