# floz_azcomp without its offset limit
block floz_azcomp
supply 3.3 V
clock 40 MHz
temps -40 27 125 C
corners tt ss ff sf fs
limit noise <= 0.5 mV
limit delay <= 6 ns
limit current <= 600 uA
