floz_azcomp with the XSPICE phase generator: decisions, delay, supply current, non-overlap and full-scale recovery

.include phasegen.sp
xgen phi_az phi_azd phi_smp strobe outp captured phasegen
.include tran_common.sp
.end
