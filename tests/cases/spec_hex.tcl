# Hexadecimal value
block test_block
supply 0x3 V
