# Small block using every kind of line
block test_block

supply 5 V ;# trailing comment
clock 10 MHz; temps 27 C
corners tt \
    ss

limit gain >= 40 dB
limit phase_margin >= 60 deg
limit swing between {
    0.5 2.5
} V
limit settle <= 20 ns stretch
limit offset within 0 mV
limit ratio between {1 1} 1

choose bias 010 uA
choose width 1.5 um
choose cap 250 fF
choose gm_per_current 12 1/V
