floz_azcomp through full-scale inputs of both signs: g excursion, auto-zero recovery and decisions

.param vcm = {vdd/2}

vdd vdd 0 {vdd}
ibias vdd ibias 10u
xdut inp inn phi_az phi_azd phi_smp strobe outp outn ibias vdd 0 floz_azcomp

* phases, 25 ns period
* Auto-zero is already closed at the operating point, so the first cycle gets 5 ns more of it.
vaz phi_az 0 pulse({vdd} 0 16.5n 0.1n 0.1n 13.4n 25n)
vazd phi_azd 0 pulse({vdd} 0 17n 0.1n 0.1n 12.9n 25n)
vsmp phi_smp 0 pulse(0 {vdd} 18n 0.1n 0.1n 10.9n 25n)
vstrobe strobe 0 pulse(0 {vdd} 23.75n 0.1n 0.1n 4.9n 25n)

* inputs, one a cycle, applied at the start of its auto-zero
* cycle      0      1      2      3      4      5
* INP-INN  +1 mV  -1 mV  +VDD   -1 mV  -VDD   +1 mV
vinn inn 0 pwl(0 {vcm} 55n {vcm} 55.1n 0 80n 0 80.1n {vcm} 105n {vcm} 105.1n {vdd} 130n {vdd}
+ 130.1n {vcm})
vinp inp 0 pwl(0 {vcm+1m} 30n {vcm+1m} 30.1n {vcm-1m} 55n {vcm-1m} 55.1n {vdd} 80n {vdd}
+ 80.1n {vcm-1m} 105n {vcm-1m} 105.1n 0 130n 0 130.1n {vcm+1m})

.control
set num_threads=1
* A tight truncation tolerance on a 30 ps step keeps the residual within 2 % of a 10 ps run at
* reltol 1e-5, and runs faster than a plain 20 ps step.
option trtol=1
tran 30p 173.6n

* excursion of g+ and g-
let gdiff = v(xdut.gp)-v(xdut.gm)
meas tran gp_max max v(xdut.gp)
meas tran gm_max max v(xdut.gm)
meas tran gp_min min v(xdut.gp)
meas tran gm_min min v(xdut.gm)
let gp_high_v = max(gp_max, gm_max)
let gp_low_v = min(gp_min, gm_min)
print gp_high_v
print gp_low_v

* alpha, 1 ns after compare starts
* We take the +1 mV step of cycle 0 against the -1 mV step of cycle 1, so that the charge of the input
* gates, equal for both signs, drops out.
meas tran before0 find gdiff at=17.9n
meas tran after0 find gdiff at=19n
meas tran before1 find gdiff at=42.9n
meas tran after1 find gdiff at=44n
let alpha_measured = ((after0-before0)-(after1-before1))/2m
print alpha_measured

* stored difference at the end of auto-zero
* The reference is the auto-zero after cycle 0. The one after cycle 1 can't serve, because INN is
* already at 0 V in it, and the stored difference moves with INN.
meas tran stored_normal find gdiff at=41.4n
meas tran stored_plus find gdiff at=91.4n
meas tran stored_minus find gdiff at=141.4n
let residual = max(abs(stored_plus-stored_normal), abs(stored_minus-stored_normal))
if alpha_measured gt 0
  let az_residual_uv = residual/alpha_measured*1e6
  print az_residual_uv
end

* decisions, just before the next strobe
* A decision counts as right only when OUTP and OUTN part by more than half the supply.
let decision = v(outp)-v(outn)
meas tran supply find v(vdd) at=1n
meas tran decision0 find decision at=48.5n
meas tran decision1 find decision at=73.5n
meas tran decision2 find decision at=98.5n
meas tran decision3 find decision at=123.5n
meas tran decision4 find decision at=148.5n
meas tran decision5 find decision at=173.5n
let half = supply/2
let wrong_positive = (decision0 le half) + (decision2 le half) + (decision5 le half)
let wrong_negative = (decision1 ge -half) + (decision3 ge -half) + (decision4 ge -half)
let wrong_decisions = wrong_positive + wrong_negative
print wrong_decisions
.endc
.end
