* stand-ins for the gate loads of benches/clkbuf.sp, drawing nothing from VDD

.subckt floz_switches INP INN AP AM GP GM OP OM PHI_AZ PHI_AZ_B PHI_AZD PHI_AZD_B PHI_SMP PHI_SMP_B
+ RESET RESET_B VDD VSS
caz PHI_AZ VSS 60f
cazb PHI_AZ_B VSS 120f
cazd PHI_AZD VSS 60f
cazdb PHI_AZD_B VSS 120f
csmp PHI_SMP VSS 60f
csmpb PHI_SMP_B VSS 120f
creset RESET VSS 30f
cresetb RESET_B VSS 60f
rsignal INP VSS 1meg
.ends floz_switches

.subckt floz_latch INP INN STROBE OUTP OUTN VDD VSS
cstrobe STROBE VSS 40f
routp OUTP VSS 1meg
routn OUTN VSS 1meg
.ends floz_latch
