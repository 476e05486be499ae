floz_clkbuf on its switch and latch gates: edges, skew, delay, reset pulse and supply current

vdd vdd 0 {vdd}

* phases of the 25 ns period
vphiaz phi_az 0 pulse(0 {vdd} 0 0.1n 0.1n 11.4n 25n)
vphiazd phi_azd 0 pulse(0 {vdd} 0 0.1n 0.1n 11.9n 25n)
vphismp phi_smp 0 pulse(0 {vdd} 13n 0.1n 0.1n 10.9n 25n)
vstrobe strobe 0 pulse(0 {vdd} 18.75n 0.1n 0.1n 4.9n 25n)

xdut phi_az phi_azd phi_smp strobe az az_b azd azd_b smp smp_b stb reset reset_b vdd 0 floz_clkbuf

* switch gates, signal side held at mid-supply
vsignal signal 0 1.65
xswitch signal signal signal signal signal signal signal signal az az_b azd azd_b smp smp_b reset reset_b
+ vdd 0 floz_switches

* latch on the strobe. Its inputs sit 20 mV apart around 1.85 V so that it decides promptly. With equal
* inputs it resolves on numerical noise about 0.6 ns later and draws about 7 uA more at tt.
vlatchp latchp 0 1.86
vlatchn latchn 0 1.84
xlatch latchp latchn stb outp outn vdd 0 floz_latch

.control
set num_threads=1
* A step of 50 ps, from 10 ps, cut a run on the extracted cells by about 60 %, and moved the slowest
* edge by 0.6 % and the skew by 1.6 ps at tt and 27 C.
tran 50p 52n

* thresholds
let lower = 0.1*v(vdd)[0]
let middle = 0.5*v(vdd)[0]
let upper = 0.9*v(vdd)[0]

* 10 to 90 % edges in the second period
meas tran az_rise trig v(az) val=$&lower rise=1 td=25n targ v(az) val=$&upper rise=1 td=25n
meas tran az_fall trig v(az) val=$&upper fall=1 td=25n targ v(az) val=$&lower fall=1 td=25n
meas tran az_b_rise trig v(az_b) val=$&lower rise=1 td=25n targ v(az_b) val=$&upper rise=1 td=25n
meas tran az_b_fall trig v(az_b) val=$&upper fall=1 td=25n targ v(az_b) val=$&lower fall=1 td=25n
meas tran azd_rise trig v(azd) val=$&lower rise=1 td=25n targ v(azd) val=$&upper rise=1 td=25n
meas tran azd_fall trig v(azd) val=$&upper fall=1 td=25n targ v(azd) val=$&lower fall=1 td=25n
meas tran azd_b_rise trig v(azd_b) val=$&lower rise=1 td=25n targ v(azd_b) val=$&upper rise=1 td=25n
meas tran azd_b_fall trig v(azd_b) val=$&upper fall=1 td=25n targ v(azd_b) val=$&lower fall=1 td=25n
meas tran smp_rise trig v(smp) val=$&lower rise=1 td=25n targ v(smp) val=$&upper rise=1 td=25n
meas tran smp_fall trig v(smp) val=$&upper fall=1 td=25n targ v(smp) val=$&lower fall=1 td=25n
meas tran smp_b_rise trig v(smp_b) val=$&lower rise=1 td=25n targ v(smp_b) val=$&upper rise=1 td=25n
meas tran smp_b_fall trig v(smp_b) val=$&upper fall=1 td=25n targ v(smp_b) val=$&lower fall=1 td=25n
meas tran stb_rise trig v(stb) val=$&lower rise=1 td=25n targ v(stb) val=$&upper rise=1 td=25n
meas tran stb_fall trig v(stb) val=$&upper fall=1 td=25n targ v(stb) val=$&lower fall=1 td=25n
let az_edge = max(max(az_rise, az_fall), max(az_b_rise, az_b_fall))
let azd_edge = max(max(azd_rise, azd_fall), max(azd_b_rise, azd_b_fall))
let smp_edge = max(max(smp_rise, smp_fall), max(smp_b_rise, smp_b_fall))
let stb_edge = max(stb_rise, stb_fall)
let edge_ns = 1e9*max(max(az_edge, azd_edge), max(smp_edge, stb_edge))
print edge_ns

* pin to output at half the supply; a complement crosses the other way
meas tran az_on trig v(phi_az) val=$&middle rise=1 td=25n targ v(az) val=$&middle rise=1 td=25n
meas tran az_off trig v(phi_az) val=$&middle fall=1 td=25n targ v(az) val=$&middle fall=1 td=25n
meas tran az_b_on trig v(phi_az) val=$&middle rise=1 td=25n targ v(az_b) val=$&middle fall=1 td=25n
meas tran az_b_off trig v(phi_az) val=$&middle fall=1 td=25n targ v(az_b) val=$&middle rise=1 td=25n
meas tran azd_on trig v(phi_azd) val=$&middle rise=1 td=25n targ v(azd) val=$&middle rise=1 td=25n
meas tran azd_off trig v(phi_azd) val=$&middle fall=1 td=25n targ v(azd) val=$&middle fall=1 td=25n
meas tran azd_b_on trig v(phi_azd) val=$&middle rise=1 td=25n targ v(azd_b) val=$&middle fall=1 td=25n
meas tran azd_b_off trig v(phi_azd) val=$&middle fall=1 td=25n targ v(azd_b) val=$&middle rise=1 td=25n
meas tran smp_on trig v(phi_smp) val=$&middle rise=1 td=25n targ v(smp) val=$&middle rise=1 td=25n
meas tran smp_off trig v(phi_smp) val=$&middle fall=1 td=25n targ v(smp) val=$&middle fall=1 td=25n
meas tran smp_b_on trig v(phi_smp) val=$&middle rise=1 td=25n targ v(smp_b) val=$&middle fall=1 td=25n
meas tran smp_b_off trig v(phi_smp) val=$&middle fall=1 td=25n targ v(smp_b) val=$&middle rise=1 td=25n
meas tran stb_on trig v(strobe) val=$&middle rise=1 td=25n targ v(stb) val=$&middle rise=1 td=25n
meas tran stb_off trig v(strobe) val=$&middle fall=1 td=25n targ v(stb) val=$&middle fall=1 td=25n
let az_delay = max(max(az_on, az_off), max(az_b_on, az_b_off))
let azd_delay = max(max(azd_on, azd_off), max(azd_b_on, azd_b_off))
let smp_delay = max(max(smp_on, smp_off), max(smp_b_on, smp_b_off))
let stb_delay = max(stb_on, stb_off)
let delay_ns = 1e9*max(max(az_delay, azd_delay), max(smp_delay, stb_delay))
print delay_ns

* true against complement, both edges of each phase
let az_skew = max(abs(az_on-az_b_on), abs(az_off-az_b_off))
let azd_skew = max(abs(azd_on-azd_b_on), abs(azd_off-azd_b_off))
let smp_skew = max(abs(smp_on-smp_b_on), abs(smp_off-smp_b_off))
let skew_ps = 1e12*max(az_skew, max(azd_skew, smp_skew))
print skew_ps

* reset pulses that start in the second period
let samples = length(time)
let above = v(reset) gt middle
let starts = (above[1,samples-1] gt above[0,samples-2]) * (time[1,samples-1] gt 25n) * (time[1,samples-1] le 50n)
let reset_count = floor(mean(starts)*length(starts) + 0.5)
print reset_count
if reset_count eq 1
  meas tran reset_start when v(reset)=$&middle rise=1 td=25n
  meas tran reset_end when v(reset)=$&middle fall=1 td=$&reset_start
  let reset_ns = 1e9*(reset_end-reset_start)
  print reset_ns
  meas tran reset_b_start when v(reset_b)=$&middle fall=1 td=25n
  meas tran reset_b_end when v(reset_b)=$&middle rise=1 td=$&reset_b_start
  let reset_skew_ps = 1e12*max(abs(reset_b_start-reset_start), abs(reset_b_end-reset_end))
  print reset_skew_ps
end

* buffers, switch gates and latch from the one supply
meas tran supply avg i(vdd) from=25n to=50n
let idd_ua = -1e6*supply
print idd_ua
.endc
.end
