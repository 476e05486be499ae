* floz_switches with every transmission gate a noisy resistor, closed while its phase is high
.subckt floz_switches INP INN AP AM GP GM OP OM PHI_AZ PHI_AZ_B PHI_AZD PHI_AZD_B PHI_SMP PHI_SMP_B RESET RESET_B VDD VSS
* on-resistance of each gate, 469 Ohm as the switches bench measures the worst at tt and 27 C
.param sa_r=469 da_r=469 ss_r=469 ds_r=469 fp_r=469 fm_r=469 eq_r=469

* Each gate is its resistor in series with a noiseless 1 kS conductance that the phase opens, so
* a closed gate has exactly the thermal noise of its resistor and an open one none.

* input gates
rsa AP SA {sa_r}
bsa SA INN i = v(SA,INN)*1k*u(v(PHI_AZD,PHI_AZD_B))
rss AP SS {ss_r}
bss SS INP i = v(SS,INP)*1k*u(v(PHI_SMP,PHI_SMP_B))
rda AM DA {da_r}
bda DA INN i = v(DA,INN)*1k*u(v(PHI_AZD,PHI_AZD_B))
rds AM DS {ds_r}
bds DS INN i = v(DS,INN)*1k*u(v(PHI_SMP,PHI_SMP_B))

* feedback gates
rfp GP FP {fp_r}
bfp FP OM i = v(FP,OM)*1k*u(v(PHI_AZ,PHI_AZ_B))
rfm GM FM {fm_r}
bfm FM OP i = v(FM,OP)*1k*u(v(PHI_AZ,PHI_AZ_B))

* g+ to g-
req GP EQ {eq_r}
beq EQ GM i = v(EQ,GM)*1k*u(v(RESET,RESET_B))
.ends floz_switches
