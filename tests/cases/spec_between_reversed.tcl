# Bounds of between in the wrong order
block test_block
supply 3.3 V
clock 40 MHz
limit noise_static between {1.25 1.249} 1
