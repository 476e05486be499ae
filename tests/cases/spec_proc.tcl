# Vocabulary word redefined
block test_block
supply 3.3 V
clock 40 MHz
proc corners {args} {
    exec touch spec_proc_marker
}
corners tt
