# Brace closed twice
block test_block
supply 3.3 V
clock 40 MHz
limit noise_static between {0.8 1.25}} 1
