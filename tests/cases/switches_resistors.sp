* stand-in for floz_switches: each gate a resistor with a known law in the far terminal's voltage
.subckt floz_switches INP INN AP AM GP GM OP OM PHI_AZ PHI_AZ_B PHI_AZD PHI_AZD_B PHI_SMP PHI_SMP_B RESET RESET_B VDD VSS
* R = r + slope*v + curve*(v - peak)^2 while the phase is high, on = 0 opens the gate
.param sa_r=400 sa_slope=0 sa_curve=0 sa_peak=0 sa_on=1
.param da_r=400 da_slope=0 da_curve=0 da_peak=0 da_on=1
.param ss_r=400 ss_slope=0 ss_curve=0 ss_peak=0 ss_on=1
.param ds_r=400 ds_slope=0 ds_curve=0 ds_peak=0 ds_on=1
.param fp_r=400 fp_slope=0 fp_curve=0 fp_peak=0 fp_on=1
.param fm_r=400 fm_slope=0 fm_curve=0 fm_peak=0 fm_on=1
.param eq_r=400 eq_slope=0 eq_curve=0 eq_peak=0 eq_on=1

bsa AP INN i = v(AP,INN)*u(v(PHI_AZD,PHI_AZD_B))*sa_on/(sa_r+sa_slope*v(INN,VSS)+sa_curve*(v(INN,VSS)-sa_peak)^2)
bda AM INN i = v(AM,INN)*u(v(PHI_AZD,PHI_AZD_B))*da_on/(da_r+da_slope*v(INN,VSS)+da_curve*(v(INN,VSS)-da_peak)^2)
bss AP INP i = v(AP,INP)*u(v(PHI_SMP,PHI_SMP_B))*ss_on/(ss_r+ss_slope*v(INP,VSS)+ss_curve*(v(INP,VSS)-ss_peak)^2)
bds AM INN i = v(AM,INN)*u(v(PHI_SMP,PHI_SMP_B))*ds_on/(ds_r+ds_slope*v(INN,VSS)+ds_curve*(v(INN,VSS)-ds_peak)^2)
bfp GP OM i = v(GP,OM)*u(v(PHI_AZ,PHI_AZ_B))*fp_on/(fp_r+fp_slope*v(OM,VSS)+fp_curve*(v(OM,VSS)-fp_peak)^2)
bfm GM OP i = v(GM,OP)*u(v(PHI_AZ,PHI_AZ_B))*fm_on/(fm_r+fm_slope*v(OP,VSS)+fm_curve*(v(OP,VSS)-fm_peak)^2)
beq GP GM i = v(GP,GM)*u(v(RESET,RESET_B))*eq_on/(eq_r+eq_slope*v(GM,VSS)+eq_curve*(v(GM,VSS)-eq_peak)^2)
.ends floz_switches
