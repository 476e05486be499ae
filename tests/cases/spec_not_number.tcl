# Value with a stray letter
block test_block
supply 3.3 V
clock 40 MHz
limit delay <= 6x ns
