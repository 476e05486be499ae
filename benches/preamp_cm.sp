floz_preamp held in auto-zero: step response of the common-mode loop

.param vinn = {vdd/2}
* a 3 mV step of the reference stays well inside the linear range of the CMFB pairs
.param vstep = 3m

vdd vdd 0 {vdd}
ibias vdd ibias 10u
xdut gp gm op om vcm ibias vdd 0 floz_preamp
* latch input stand-in
clatchp op 0 30f
clatchm om 0 30f
* auto-zero capacitors, a+ and a- on INN
cazp gp in 1p
cazm gm in 1p
vin in 0 {vinn}
* feedback switches as their on-resistance
rswp om gp 500
rswm op gm 500
* Step the CM reference through a large capacitor. VCM only feeds the reference side of the CMFB
* pairs, so the output common mode answers as the closed common-mode loop.
vref step 0 pwl(0 0 2n 0 2.05n {vstep})
cref step vcm 1u

.control
set num_threads=1
tran 150p 60n

* common mode taken against its first point, so the measures keep their digits
let vcm_out = (v(op)+v(om))/2
let rise = vcm_out-vcm_out[0]
meas tran before find rise at=2n
meas tran after find rise at=60n
meas tran tail_high max rise from=50n to=60n
meas tran tail_low min rise from=50n to=60n
let step = after-before
let drift = tail_high-tail_low

* no figure unless the common mode moved and had come to rest by the end
if abs(step) lt 1m
  echo preamp_cm: common-mode step below 1 mV, no figures
else
  if drift gt 2m*abs(step)
    echo preamp_cm: common mode still moving over the last 10 ns, no figures
  else
    let response = (rise-before)/step
    let error = abs(response-1)
    meas tran peak max response from=2n to=60n
    meas tran tsettle when error=0.01 fall=last
    let cm_overshoot_pct = 100*(peak-1)
    let cm_settle_ns = (tsettle-2n)*1e9
    let cm_step_mv = 1e3*step
    print cm_overshoot_pct cm_settle_ns cm_step_mv
  end
end
.endc
.end
