# Empty substitution
block test_block
supply 3.3[] V
