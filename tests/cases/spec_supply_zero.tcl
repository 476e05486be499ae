# Supply at zero
block test_block
supply 0 V
