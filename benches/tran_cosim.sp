floz_azcomp with the Verilog phase generator through d_cosim: decisions, delay, supply current, non-overlap and full-scale recovery

* make cosim builds the generator from digital/phasegen.v first.
.include phasegen_cosim.sp
xgen phi_az phi_azd phi_smp strobe outp captured phasegen_verilog
.include tran_common.sp
.end
