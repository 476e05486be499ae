one mismatch sample across alterparam and reset
vd d 0 1
vg g 0 1
xn d g 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5
.param step=0
.control
set num_threads=1
op
let first_ua = -i(vd)*1e6
print first_ua
alterparam step=1
reset
op
let second_ua = -i(vd)*1e6
print second_ua
alterparam step=2
reset
op
let third_ua = -i(vd)*1e6
print third_ua
.endc
.end
