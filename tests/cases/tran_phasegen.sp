phase generator of benches/tran.sp alone: pin edges in each period and the capture edge

.include phasegen.sp
.param outp_rise=31.2n
.param outp_fall=56.3n

vsupply supply 0 {vdd}
xgen phi_az phi_azd phi_smp strobe outp captured phasegen
voutp outp 0 pwl(0 0 {outp_rise-0.05n} 0 {outp_rise+0.05n} {vdd} {outp_fall-0.05n} {vdd}
+ {outp_fall+0.05n} 0)

.control
set num_threads=1
tran 30p 125n
let middle = 0.5*v(supply)[0]

* pin edges at half the supply, in ns from the start of periods 1 to 4
let k = 1
while k le 4
  let start = k*25n
  meas tran az_rise when v(phi_az)=$&middle rise=1 td=$&start
  meas tran azd_rise when v(phi_azd)=$&middle rise=1 td=$&start
  meas tran az_fall when v(phi_az)=$&middle fall=1 td=$&start
  meas tran azd_fall when v(phi_azd)=$&middle fall=1 td=$&start
  meas tran smp_rise when v(phi_smp)=$&middle rise=1 td=$&start
  meas tran smp_fall when v(phi_smp)=$&middle fall=1 td=$&start
  meas tran strobe_rise when v(strobe)=$&middle rise=1 td=$&start
  meas tran strobe_fall when v(strobe)=$&middle fall=1 td=$&start
  foreach edge az_rise azd_rise az_fall azd_fall smp_rise smp_fall strobe_rise strobe_fall
    let relative = 1e9*($edge - start)
    echo {$edge}_{$&k} = $&relative
  end
  let k = k + 1
end

* captured decision, 1 V high
meas tran captured_rise when v(captured)=0.5 rise=1
meas tran captured_fall when v(captured)=0.5 fall=1
let captured_rise_ns = 1e9*captured_rise
let captured_fall_ns = 1e9*captured_fall
print captured_rise_ns captured_fall_ns
.endc
.end
