floz_preamp from auto-zero into compare and back: gain at strobe and settling

.param vinn = {vdd/2}

vdd vdd 0 {vdd}
ibias vdd ibias 10u
xdut gp gm op om vcm ibias vdd 0 floz_preamp
* latch input stand-in
clatchp op 0 30f
clatchm om 0 30f
* auto-zero capacitors
cazp gp ap 1p
cazm gm am 1p
vam am 0 {vinn}
* a+ on INN in auto-zero, +1 mV for one slot, then +100 mV
vap ap 0 pwl(0 {vinn} 5n {vinn} 5.05n {vinn+1m} 11.25n {vinn+1m}
+ 11.3n {vinn+100m} 17.5n {vinn+100m} 17.55n {vinn})
* feedback switches, closed in auto-zero
vphi phi 0 pwl(0 {vdd} 5n {vdd} 5.05n 0 17.5n 0 17.55n {vdd})
sazp gp om phi 0 swaz
sazm gm op phi 0 swaz
.model swaz sw vt={vdd/2} vh=0.1 ron=500 roff=1e12

.control
set num_threads=1
tran 20p 40n
let vdiff = v(op)-v(om)
meas tran vaz find vdiff at=4.9n
meas tran vstart find vdiff at=5n
meas tran vstrobe find vdiff at=11.25n
meas tran vsat find vdiff at=17.5n
let gain_strobe = (vstrobe-vstart)/1m
let error = abs(vdiff-vaz)
let step0 = abs(vsat-vaz)
let threshold = 1e-3*step0
meas tran tsettle when error=threshold fall=last
meas tran error_end find error at=28.5n
let az_settle_ns = (tsettle-17.5n)*1e9
let az_error_pct = 100*error_end/step0
let az_step_v = step0
print gain_strobe az_step_v az_settle_ns az_error_pct
.endc
.end
