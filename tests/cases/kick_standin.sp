* floz_azcomp stand-in for benches/kick.sp, charge pulses into the inputs chosen by the input's sign and size
.param kick_period=25n sample_at=1n kick_at=3n kick_width=1n large_above=30m
.param kick_from=0 kick_to=1u
.param p_plus=0 p_minus=0 p_large_plus=0 p_large_minus=0
.param n_plus=0 n_minus=0 n_large_plus=0 n_large_minus=0

.subckt floz_azcomp INP INN PHI_AZ PHI_AZD PHI_SMP STROBE OUTP OUTN IBIAS VDD VSS
rbias IBIAS VSS 100k
routp OUTP VSS 1meg
routn OUTN VSS 1meg

* input held from sample_at into each period
* The sample closes before the bench changes its input 1.2 ns into the period, so a period just after
* a change still gets the charge of the input before it.
bdifference DIFFERENCE VSS v = v(INP)-v(INN)
vsample SAMPLE VSS pulse(0 1 {sample_at-0.5n} 1p 1p 0.5n {kick_period})
ssample DIFFERENCE HELD SAMPLE VSS sample_switch
chold HELD VSS 1p
.model sample_switch sw vt=0.5 vh=0.1 ron=1 roff=1e15

* sign and size of the held input
bsign SIGN VSS v = tanh(v(HELD)/20u)
blarge LARGE VSS v = 0.5*(1+tanh((abs(v(HELD))-{large_above})/1m))

* charge of the period in fC
bcharge_p CHARGE_P VSS v = 1e15*((1-v(LARGE))*((1+v(SIGN))/2*{p_plus}+(1-v(SIGN))/2*{p_minus})
+ + v(LARGE)*((1+v(SIGN))/2*{p_large_plus}+(1-v(SIGN))/2*{p_large_minus}))
bcharge_n CHARGE_N VSS v = 1e15*((1-v(LARGE))*((1+v(SIGN))/2*{n_plus}+(1-v(SIGN))/2*{n_minus})
+ + v(LARGE)*((1+v(SIGN))/2*{n_large_plus}+(1-v(SIGN))/2*{n_large_minus}))

* one pulse of kick_width a period, only from kick_from to kick_to
* The edges take 1 ps each, so the flat top is 1 ps short and the pulse still holds exactly
* kick_width of unit current.
vpulse PULSE VSS pulse(0 1 {kick_at} 1p 1p {kick_width-1p} {kick_period})
bgate GATE VSS v = v(PULSE)*u(time-{kick_from})*u({kick_to}-time)
bkick_p VSS INP i = 1e-15*v(CHARGE_P)*v(GATE)/{kick_width}
bkick_n VSS INN i = 1e-15*v(CHARGE_N)*v(GATE)/{kick_width}
.ends floz_azcomp
