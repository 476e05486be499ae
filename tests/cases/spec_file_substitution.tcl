# Folder made inside a value
block test_block
supply 3.3 V
clock 40 MHz
corners tt [file mkdir build]
