* Phase generator of floz_azcomp in XSPICE digital models, with the capture of OUTP

* least gaps at the pins, at half the supply (the port table of doc/design.rst)
* gap_order: PHI_AZ falls, PHI_AZD falls. gap_smp: PHI_AZD falls, PHI_SMP rises.
* gap_az: PHI_SMP falls, PHI_AZ rises, and PHI_AZD one gate later.
.param gap_order = 0.5n
.param gap_smp = 1.0n
.param gap_az = 1.0n
.param pin_edge = 0.3n
.param gate = 0.1n
.param slot = 6.25n

.subckt phasegen phi_az phi_azd phi_smp strobe outp captured

* 160 MHz master, rising at the start of every slot from slot 1 on
vmaster master 0 pulse(0 1 {slot} 1p 1p {slot/2} {slot})
amaster [master] [clock] master_in

* Johnson counter: (A, B) is 00, 10, 11, 01 in slots 0 to 3
acount_a b_n clock null null a a_n counter
acount_b a clock null null b b_n counter

* AZ falls one gate after B rises, and rises gap_az after SMP has fallen
ainvert_b b b_n_late gate_inverter
asmp_late smp smp_late_n gap_az_inverter
aaz [b_n_late smp_late_n] az gate_and

* AZD rises with AZ and falls gap_order after it
aaz_late az az_late gap_order_buffer
aazd [az az_late] azd gate_or

* SMP rises gap_smp after AZD has fallen, and falls one gate after B
aazd_late azd azd_late_n gap_smp_inverter
asmp [b azd_late_n] smp gate_and

* STROBE in slot 3
astrobe [b a_n] strobe_d gate_and

* pins at VDD levels
apins [az azd smp strobe_d] [phi_az phi_azd phi_smp strobe] pin_driver

* capture at the slot-1 edge of the next period, when A rises; CAPTURED is 1 V high
aoutp [outp] [outp_d] outp_in
acapture outp_d a null null captured_d captured_n capture
acaptured [captured_d] [captured] captured_out

.model master_in adc_bridge(in_low=0.5 in_high=0.5 rise_delay=1p fall_delay=1p)
.model counter d_dff(clk_delay={gate} rise_delay=1p fall_delay=1p ic=0)
.model gate_inverter d_inverter(rise_delay={gate} fall_delay={gate})
.model gate_and d_and(rise_delay={gate} fall_delay={gate})
.model gate_or d_or(rise_delay={gate} fall_delay={gate})
.model gap_order_buffer d_buffer(rise_delay={gap_order-gate} fall_delay={gap_order-gate})
.model gap_smp_inverter d_inverter(rise_delay={gap_smp-gate} fall_delay={gap_smp-gate})
.model gap_az_inverter d_inverter(rise_delay={gap_az-gate} fall_delay={gap_az-gate})
.model pin_driver dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} t_rise={pin_edge} t_fall={pin_edge})
.model outp_in adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay={gate} fall_delay={gate})
.model capture d_dff(clk_delay={gate} rise_delay=1p fall_delay=1p ic=0)
.model captured_out dac_bridge(out_low=0 out_high=1 out_undef=0.5 t_rise=0.1n t_fall=0.1n)
.ends phasegen
