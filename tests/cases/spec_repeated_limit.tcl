# Limit given twice
block test_block
supply 3.3 V
clock 40 MHz
limit delay <= 6 ns
limit current <= 600 uA
limit delay <= 5 ns
