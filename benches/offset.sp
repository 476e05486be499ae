floz_azcomp residual offset: trip-point search over whole auto-zero and compare periods, one mismatch sample

.include phasegen.sp
.param vcm = {vdd/2}
.csparam slot_time = {slot}

vdd vdd 0 {vdd}
ibias vdd ibias 10u
xdut inp inn phi_az phi_azd phi_smp strobe outp outn ibias vdd 0 floz_azcomp
xgen phi_az phi_azd phi_smp strobe outp captured phasegen
* INP stands the search's difference above INN. A small value keeps its digits when substituted.
vcommon common 0 {vcm}
vinp inp common dc 0
vinn inn 0 {vcm}

.control
set num_threads=1

* Vectors made before the first analysis live in the const plot and survive the runs below.
let lo = -8m
let hi = 8m
let mid = 0
let half = 0
let undecided = 0
let dvth_first = 0
let dvth_last = 0
let step = 0

* bisection, one period a step
* Each step starts from the operating point in auto-zero (PHI_AZ high), runs the auto-zero, the
* compare and the strobe of period 0, and reads OUTP - OUTN 3 ns into slot 3, about 2.6 ns after
* STROBE rises at the pin. The outputs must stand apart by half the supply there. The slowest
* decision at 1 mV takes about 1 ns, and 1 uV from the trip point adds only half a nanosecond of
* regeneration, so a step that does not decide is a broken decision path and voids the figure.
* Mismatch is drawn once a run, so XMI1's threshold shift is read at the first and last steps.
let stop = 3*slot_time + 3n
repeat 10
  let mid = (lo+hi)/2
  alter vinp dc = $&mid
  tran 150p $&stop
  let half = v(vdd)[0]/2
  if step eq 0
    let dvth_first = @m.xdut.xlatch.xmi1.msky130_fd_pr__nfet_g5v0d10v5[delvto]
  end
  let dvth_last = @m.xdut.xlatch.xmi1.msky130_fd_pr__nfet_g5v0d10v5[delvto]
  let outdiff = v(outp)[length(v(outp))-1]-v(outn)[length(v(outn))-1]
  if abs(outdiff) lt half
    let undecided = undecided + 1
  end
  if outdiff gt 0
    let hi = mid
  else
    let lo = mid
  end
  let step = step + 1
end

let xmi1_dvth_first_mv = dvth_first*1e3
let xmi1_dvth_last_mv = dvth_last*1e3
let undecided_steps = undecided
print xmi1_dvth_first_mv
print xmi1_dvth_last_mv
print undecided_steps

* A trip point outside +-8 mV leaves the estimate within one step of that end, where it is printed
* as found, so such a sample reads below its true size but fails the row by itself.
let offset_step_uv = (hi-lo)*1e6
let offset_at_range_end = abs((lo+hi)/2) gt 8m-2*(hi-lo)
print offset_step_uv
print offset_at_range_end
if abs(dvth_last-dvth_first) gt 1e-9
  echo offset_mv not printed: XMI1 threshold shift changed during the search
else
  if undecided gt 0
    echo offset_mv not printed: a step ended with no decision
  else
    let offset_mv = (lo+hi)/2*1e3
    print offset_mv
  end
end
.endc
.end
