# Shell command inside a value
block test_block
supply 3.3 V
clock 40 MHz
limit delay <= [exec touch spec_exec_marker] ns
