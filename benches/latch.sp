floz_latch alone: regeneration time constant, decision delay and trip point

.param vcm = 1.85
.param vid = 1m
.param vdelay = 37m

vdd vdd 0 {vdd}
xdut inp inn strobe outp outn vdd 0 floz_latch
coutp outp 0 10f
coutn outn 0 10f

* strobe every 10 ns, high 5 ns
vstrobe strobe 0 pulse(0 {vdd} 1n 0.1n 0.1n 4.9n 10n)

* inputs change while the latch is in reset
* cycle 1 vid, cycle 2 +vdelay, cycle 3 -vdelay, cycle 4 +vdelay
vinp inp 0 pwl(0 {vcm+vid/2} 8n {vcm+vid/2} 8.1n {vcm+vdelay/2} 18n {vcm+vdelay/2}
+ 18.1n {vcm-vdelay/2} 28n {vcm-vdelay/2} 28.1n {vcm+vdelay/2})
vinn inn 0 pwl(0 {vcm-vid/2} 8n {vcm-vid/2} 8.1n {vcm-vdelay/2} 18n {vcm-vdelay/2}
+ 18.1n {vcm+vdelay/2} 28n {vcm+vdelay/2} 28.1n {vcm-vdelay/2})

* At the default reltol the trip point moved by up to 0.3 mV with the time step, so we tighten it.
.option reltol=1e-4

.control
set num_threads=1

* Vectors made before the first analysis live in the const plot and survive the runs below,
* while later ones vanish with their plot. ngspice reads < and > as redirection, hence lt and gt.
let half = 0
let mid = 0
let lo = -60m
let hi = 60m
let ends_ok = 0
let undecided = 0
let found = 0
let held_first = 0
let held_last = 0

* Mismatch is drawn once a run, so LN - LP 100 ps into a decision at zero input must come out the
* same before and after the search. The device names of an extracted netlist differ from the
* schematic's, so no device is probed.
alterparam vid = 0
reset
tran 20p 1.2n
let held = v(xdut.ln)-v(xdut.lp)
meas tran held_first_v find held at=1.15n
let held_first = held_first_v

* trip point, one strobe cycle a step
* The decision is read at the end of the strobe pulse. Every step starts from reset.
alterparam vid = -60m
reset
tran 20p 6n
let half = v(vdd)[0]/2
let outdiff = v(outp)[length(v(outp))-1]-v(outn)[length(v(outn))-1]
let ends_ok = outdiff+half lt 0
alterparam vid = 60m
reset
tran 20p 6n
let outdiff = v(outp)[length(v(outp))-1]-v(outn)[length(v(outn))-1]
let ends_ok = ends_ok and outdiff gt half

if ends_ok
  repeat 14
    if undecided eq 0
      let mid = (lo+hi)/2
      alterparam vid = $&mid
      reset
      tran 20p 6n
      let outdiff = v(outp)[length(v(outp))-1]-v(outn)[length(v(outn))-1]
      if outdiff gt half
        let hi = mid
      else
        if outdiff+half lt 0
          let lo = mid
        else
          let undecided = 1
          echo latch offset search: no decision at vid = $&mid
        end
      end
    end
  end
  let found = undecided eq 0
else
  echo latch offset search: no + decision at +60 mV or no - decision at -60 mV
end

* 1 mV above the trip point for the regeneration, then the delay cycles
if found
  let mid = (lo+hi)/2+1m
else
  let mid = 1m
end
alterparam vid = 0
reset
tran 20p 1.2n
let held = v(xdut.ln)-v(xdut.lp)
meas tran held_last_v find held at=1.15n
let held_last = held_last_v
alterparam vid = $&mid
reset
tran 5p 37n

* regeneration time constant
* The levels sit above the 5 to 10 mV that the input pair integrates before the cross-coupled pair
* takes over, and below the 0.7 V where one side leaves the small-signal region. The growth from
* 50 to 150 mV and from 150 to 450 mV must agree, or the figure is withheld.
let ldiff = abs(v(xdut.ln)-v(xdut.lp))
meas tran tau_t1 when ldiff=50m rise=1 td=1n
meas tran tau_t2 when ldiff=150m rise=1 td=1n
meas tran tau_t3 when ldiff=450m rise=1 td=1n
let tau_low = (tau_t2-tau_t1)/ln(3)
let tau_high = (tau_t3-tau_t2)/ln(3)
if abs(tau_low/tau_high-1) lt 0.1
  let latch_tau_ps = (tau_t3-tau_t1)/ln(9)*1e12
  print latch_tau_ps
else
  echo latch_tau_ps not printed: growth from 50 to 450 mV is not exponential
end

* delay in cycles 3 (-vdelay) and 4 (+vdelay)
* The outputs must hold the opposite decision at each measured strobe edge and the right one at
* the end of its pulse. Only then are the crossings measured, so a wrong decision fails no measure.
meas tran outp_start_minus find v(outp) at=21n
meas tran outn_start_minus find v(outn) at=21n
meas tran outp_end_minus find v(outp) at=26n
meas tran outn_end_minus find v(outn) at=26n
meas tran outp_start_plus find v(outp) at=31n
meas tran outn_start_plus find v(outn) at=31n
meas tran outp_end_plus find v(outp) at=36n
meas tran outn_end_plus find v(outn) at=36n
let high = 1.8*half
let low = 0.2*half
let minus_ok = outp_start_minus gt high and outn_start_minus lt low and outn_end_minus gt high and outp_end_minus lt low
let plus_ok = outn_start_plus gt high and outp_start_plus lt low and outp_end_plus gt high and outn_end_plus lt low
if minus_ok and plus_ok
  meas tran strobe_minus when v(strobe)=$&half rise=1 td=20n
  meas tran outn_minus when v(outn)=$&half rise=1 td=21n
  meas tran strobe_plus when v(strobe)=$&half rise=1 td=30n
  meas tran outp_plus when v(outp)=$&half rise=1 td=31n
  let latch_delay_minus_ns = (outn_minus-strobe_minus)*1e9
  let latch_delay_plus_ns = (outp_plus-strobe_plus)*1e9
  let latch_delay_ns = max(latch_delay_minus_ns, latch_delay_plus_ns)
  print latch_delay_plus_ns latch_delay_minus_ns latch_delay_ns
else
  echo latch_delay_ns not printed: wrong or missing decision at -vdelay or +vdelay
end

* offset, if the sample held
let held_first_mv = held_first*1e3
let held_last_mv = held_last*1e3
print held_first_mv held_last_mv
if found
  if abs(held_last-held_first) lt 1e-9
    let latch_offset_mv = (lo+hi)/2*1e3
    let latch_offset_step_uv = (hi-lo)*1e6
    print latch_offset_mv latch_offset_step_uv
  else
    echo latch_offset_mv not printed: LN - LP at zero input changed during the search, so the sample did
  end
end
.endc
.end
