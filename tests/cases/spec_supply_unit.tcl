# Supply in milliamperes
block test_block
supply 3.3 mA
