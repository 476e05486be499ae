* Phase generator of floz_azcomp in Verilog (digital/phasegen.v), run through d_cosim, with the capture of OUTP

* The parameters of benches/phasegen.sp place the benches' inputs and measurements. The Verilog holds
* its own gaps, which tests/py/test_phasegen_cosim.py holds to the XSPICE generator's edges.
.include phasegen.sp

.subckt phasegen_verilog phi_az phi_azd phi_smp strobe outp captured

* 160 MHz master, rising at the start of every slot from slot 1 on
vmaster master 0 pulse(0 1 {slot} 1p 1p {slot/2} {slot})
amaster [master] [clock] master_in

* counter, gaps and capture in Verilog; make cosim builds the library
* d_cosim takes the ports in the order of the module's port list.
aoutp [outp] [outp_d] outp_in
agenerator [clock outp_d] [az azd smp strobe_d captured_d] generator

* pins at VDD levels; CAPTURED is 1 V high
apins [az azd smp strobe_d] [phi_az phi_azd phi_smp strobe] pin_driver
acaptured [captured_d] [captured] captured_out

* Set every delay here: the bridges' default of 1 ns and d_cosim's own output delay of 1 ns would
* move every edge by 2 ns. d_cosim takes no less than 1 ps. OUTP's bridge takes one gate, as in
* benches/phasegen.sp.
.model generator d_cosim(simulation="$ROOT/build/cosim/phasegen.so" delay=1p)
.model master_in adc_bridge(in_low=0.5 in_high=0.5 rise_delay=1p fall_delay=1p)
.model outp_in adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay={gate} fall_delay={gate})
.model pin_driver dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} t_rise={pin_edge} t_fall={pin_edge})
.model captured_out dac_bridge(out_low=0 out_high=1 out_undef=0.5 t_rise=0.1n t_fall=0.1n)
.ends phasegen_verilog
