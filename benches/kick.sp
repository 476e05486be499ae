floz_azcomp kickback on a 10 kOhm / 1 pF source at each input, at 1 mV and at 100 mV of input, both signs

.include phasegen.sp
.param vcm = {vdd/2}
.param period = {4*slot}
* inputs change as PHI_AZ rises at the pin, as in the tran bench
.param tin = {2*gate + gap_az}
.csparam period_time = {4*slot}
.csparam change_time = {2*gate + gap_az}

vdd vdd 0 {vdd}
ibias vdd ibias 10u
xdut inp inn phi_az phi_azd phi_smp strobe outp outn ibias vdd 0 floz_azcomp
xgen phi_az phi_azd phi_smp strobe outp captured phasegen

* sources behind 10 kOhm with 1 pF at each pin
rsourcep source_p inp 10k
rsourcen source_n inn 10k
cpinp inp 0 1p
cpinn inn 0 1p

* INN stays at the common mode, INP moves, one value a period from the rise of PHI_AZ
* period     0  1    2  3  4      5  6  7        8  9  10
* INP-INN   +1 mV   -1 mV         +100 mV        -100 mV
* Each value is held until the pin has settled to its periodic state, and the last period of each
* is measured (1, 4, 7 and 10).
vsourcen source_n 0 {vcm}
vsourcep source_p 0 pwl(0 {vcm+1m} {2*period+tin} {vcm+1m} {2*period+tin+0.1n} {vcm-1m}
+ {5*period+tin} {vcm-1m} {5*period+tin+0.1n} {vcm+100m} {8*period+tin} {vcm+100m}
+ {8*period+tin+0.1n} {vcm-100m})

* pins held at their sources for 1 ns after each change of input, so that the RC settling of the
* step itself does not reach the measured periods
vhold hold 0 pwl(0 0 {2*period+tin} 0 {2*period+tin+0.01n} 1 {2*period+tin+1n} 1 {2*period+tin+1.01n} 0
+ {5*period+tin} 0 {5*period+tin+0.01n} 1 {5*period+tin+1n} 1 {5*period+tin+1.01n} 0
+ {8*period+tin} 0 {8*period+tin+0.01n} 1 {8*period+tin+1n} 1 {8*period+tin+1.01n} 0)
sholdp source_p inp hold 0 hold_switch
sholdn source_n inn hold 0 hold_switch
.model hold_switch sw vt=0.5 vh=0.1 ron=1 roff=1e12

.control
set num_threads=1
let stop = 11*period_time + change_time
tran 150p $&stop

* peak of pin minus source at either input over each measured period, up to the next change
let kick_p = v(inp)-v(source_p)
let kick_n = v(inn)-v(source_n)
foreach measured 1 4 7 10
  let from = $measured*period_time + change_time
  let to = from + period_time - 0.05n
  meas tran high_p max kick_p from=$&from to=$&to
  meas tran low_p min kick_p from=$&from to=$&to
  meas tran high_n max kick_n from=$&from to=$&to
  meas tran low_n min kick_n from=$&from to=$&to
  let peak_mv = 1e3*max(max(abs(high_p), abs(low_p)), max(abs(high_n), abs(low_n)))
  let peak_$measured = peak_mv
end
let kick_plus_mv = peak_1
let kick_minus_mv = peak_4
let kick_large_plus_mv = peak_7
let kick_large_minus_mv = peak_10
let kick_mv = max(kick_plus_mv, kick_minus_mv)
let kick_large_mv = max(kick_large_plus_mv, kick_large_minus_mv)
print kick_plus_mv kick_minus_mv kick_mv
print kick_large_plus_mv kick_large_minus_mv kick_large_mv
.endc
.end
