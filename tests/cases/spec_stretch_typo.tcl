# Misspelt stretch
block test_block
supply 3.3 V
clock 40 MHz
limit delay <= 6 ns strech
