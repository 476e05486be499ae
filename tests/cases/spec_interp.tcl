# Hidden command reached through interp
block test_block
supply 3.3 V
clock 40 MHz
interp invokehidden {} exec touch spec_interp_marker
