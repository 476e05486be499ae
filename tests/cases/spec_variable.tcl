# Variable read
block test_block
supply $tcl_version V
