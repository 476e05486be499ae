* floz_azcomp stand-in for benches/offset.sp, a held decision at a known trip point
.param trip=0.3127m window=0

.subckt floz_azcomp INP INN PHI_AZ PHI_AZD PHI_SMP STROBE OUTP OUTN IBIAS VDD VSS
rbias IBIAS VSS 100k
xlatch VSS standin_latch

* decision
* The sign of INP-INN-trip is taken as STROBE rises and held until the next strobe. The inputs are
* steady in every run, so a step function is safe here. The flip-flop starts unknown, so both
* outputs sit at half the supply until the first strobe.
bdecide DECIDE VSS v = v(INP)-v(INN) > {trip} ? v(VDD) : 0
adecide [DECIDE STROBE] [sign strobe_pin] pin_in
ahold sign strobe_pin null null held held_n hold
aheld [held held_n] [OUTP_HELD OUTN_HELD] output_driver

* outputs, left at half the supply within window of the trip point, as a latch that never resolves
boutp OUTP VSS v = abs(v(INP)-v(INN)-{trip}) < {window} ? v(VDD)/2 : v(OUTP_HELD)
boutn OUTN VSS v = abs(v(INP)-v(INN)-{trip}) < {window} ? v(VDD)/2 : v(OUTN_HELD)

.model pin_in adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p)
.model hold d_dff(clk_delay=1p rise_delay=1p fall_delay=1p ic=2)
.model output_driver dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=0.2n t_fall=0.2n)
.ends floz_azcomp

* XMI1 carries only the threshold shift that the bench reads
.subckt standin_latch VSS
xmi1 VSS VSS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5
.ends standin_latch
