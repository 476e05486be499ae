* floz_azcomp stand-in for benches/tran.sp, digital paths and ideal capacitors with known timing
.param edge=0.2n
.param az_rise=0.2n az_fall=0.25n az_b_rise=0.3n az_b_fall=0.15n
.param azd_rise=0.2n azd_fall=0.25n azd_b_rise=0.3n azd_b_fall=0.15n
.param smp_rise=0.3n smp_fall=0.2n smp_b_rise=0.25n smp_b_fall=0.35n stb_delay=0.2n
.param early=0.1n early_from=1u early_to=2u
.param outp_rise=1.5n outp_fall=1.2n outn_rise=1.3n outn_fall=1.6n out_edge=0.2n
.param slow=2n slow_from=1u slow_to=2u
.param vos=0 vos_from=1u vos_to=2u flip_from=1u flip_to=2u
.param rload=33k charge=1p
.param cin=0.25p vazp=1.5 vazm=1.45 shift=300u plus=40u minus=-16u inject=100u preamp=20

.subckt floz_azcomp INP INN PHI_AZ PHI_AZD PHI_SMP STROBE OUTP OUTN IBIAS VDD VSS
rbias IBIAS VSS 100k

* supply current
* The pulse draws charge once a period, so its average is charge/25 ns.
rload VDD VSS {rload}
icharge VDD VSS pulse(0 {charge/1n} 2n 0.1n 0.1n 0.9n 25n)

* phases at the pins
* A bridge acts on the first time point past its threshold, which a long time step can put well
* after the pin crosses half the supply. A steep copy of each pin through 5 ps of RC makes the
* simulator step finely at the crossing, and the bridge reads the copy.
bsharp_az SHARP_AZ VSS v = v(VDD)/2*(1+tanh((v(PHI_AZ)-v(VDD)/2)/50m))
bsharp_azd SHARP_AZD VSS v = v(VDD)/2*(1+tanh((v(PHI_AZD)-v(VDD)/2)/50m))
bsharp_smp SHARP_SMP VSS v = v(VDD)/2*(1+tanh((v(PHI_SMP)-v(VDD)/2)/50m))
bsharp_strobe SHARP_STROBE VSS v = v(VDD)/2*(1+tanh((v(STROBE)-v(VDD)/2)/50m))
rsharp_az SHARP_AZ SENSE_AZ 1k
rsharp_azd SHARP_AZD SENSE_AZD 1k
rsharp_smp SHARP_SMP SENSE_SMP 1k
rsharp_strobe SHARP_STROBE SENSE_STROBE 1k
csharp_az SENSE_AZ VSS 5f
csharp_azd SENSE_AZD VSS 5f
csharp_smp SENSE_SMP VSS 5f
csharp_strobe SENSE_STROBE VSS 5f
aphases [SENSE_AZ SENSE_AZD SENSE_SMP SENSE_STROBE] [az_pin azd_pin smp_pin strobe_pin] pin_in

* switch gates
* Every line is the pin delayed by its own rise or fall delay, with linear edges of edge, so the 10 %
* and 90 % points fall 0.1 and 0.9 edge after the delay. While the early window is high, SMP also
* follows the pin after early, so it can close early in one period alone.
aaz az_pin az_d az_buffer
aaz_b az_pin az_b_d az_b_inverter
aazd azd_pin azd_d azd_buffer
aazd_b azd_pin azd_b_d azd_b_inverter
asmp_slow smp_pin smp_slow smp_buffer
asmp_fast [smp_pin early_window] smp_fast early_and
asmp [smp_slow smp_fast] smp_d early_or
asmp_b smp_pin smp_b_d smp_b_inverter
astb strobe_pin stb_d stb_buffer
agates [az_d az_b_d azd_d azd_b_d smp_d smp_b_d stb_d] [AZ AZ_B AZD AZD_B SMP SMP_B STB] gate_driver

.model pin_in adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p)
.model az_buffer d_buffer(rise_delay={az_rise} fall_delay={az_fall})
.model az_b_inverter d_inverter(rise_delay={az_b_rise} fall_delay={az_b_fall})
.model azd_buffer d_buffer(rise_delay={azd_rise} fall_delay={azd_fall})
.model azd_b_inverter d_inverter(rise_delay={azd_b_rise} fall_delay={azd_b_fall})
.model smp_buffer d_buffer(rise_delay={smp_rise} fall_delay={smp_fall})
.model early_and d_and(rise_delay={early} fall_delay={early})
.model early_or d_or(rise_delay=1p fall_delay=1p)
.model smp_b_inverter d_inverter(rise_delay={smp_b_rise} fall_delay={smp_b_fall})
.model stb_buffer d_buffer(rise_delay={stb_delay} fall_delay={stb_delay})
.model gate_driver dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} t_rise={edge} t_fall={edge})

* windows for the hooks
vearly EARLY VSS pwl(0 0 {early_from} 0 {early_from+0.1n} {vdd} {early_to} {vdd} {early_to+0.1n} 0)
vvos VOS VSS pwl(0 0 {vos_from} 0 {vos_from+0.1n} {vos} {vos_to} {vos} {vos_to+0.1n} 0)
vflip FLIP VSS pwl(0 0 {flip_from} 0 {flip_from+0.1n} {vdd} {flip_to} {vdd} {flip_to+0.1n} 0)
vslow SLOW VSS pwl(0 0 {slow_from} 0 {slow_from+0.1n} {vdd} {slow_to} {vdd} {slow_to+0.1n} 0)
awindows [EARLY FLIP SLOW] [early_window flip_d slow_window] pin_in

* decision
* The sign of INP-INN+vos is taken as STROBE rises. flip inverts both outputs while it is high, and
* both outputs come slow later while the slow window is high.
bdecide DECIDE VSS v = v(VDD)/2*(1+tanh((v(INP)-v(INN)+v(VOS))/1e-4))
adecide [DECIDE] [sign] pin_in
ahold sign strobe_pin null null held held_n hold
aflip [held flip_d] decision flip_xor
alate decision decision_late slow_buffer
afast_part [decision ~slow_window] fast_part select_and
aslow_part [decision_late slow_window] slow_part select_and
aselect [fast_part slow_part] chosen select_or
aoutp chosen outp_d outp_buffer
aoutn chosen outn_d outn_inverter
aoutputs [outp_d outn_d] [OUTP OUTN] output_driver

.model hold d_dff(clk_delay=1p rise_delay=1p fall_delay=1p ic=0)
.model flip_xor d_xor(rise_delay=1p fall_delay=1p)
.model slow_buffer d_buffer(rise_delay={slow} fall_delay={slow})
.model select_and d_and(rise_delay=1p fall_delay=1p)
.model select_or d_or(rise_delay=1p fall_delay=1p)
.model outp_buffer d_buffer(rise_delay={outp_rise} fall_delay={outp_fall})
.model outn_inverter d_inverter(rise_delay={outn_rise} fall_delay={outn_fall})
.model output_driver dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} t_rise={out_edge}
+ t_fall={out_edge})

* ends of the edges
* dac_bridge puts a time point where an edge starts but none where it ends, so a long time step
* bends the edge. A second bridge, switched an edge later, puts one there.
aaz_end az_d az_end gate_end
aaz_b_end az_b_d az_b_end gate_end
aazd_end azd_d azd_end gate_end
aazd_b_end azd_b_d azd_b_end gate_end
asmp_end smp_d smp_end gate_end
asmp_b_end smp_b_d smp_b_end gate_end
astb_end stb_d stb_end gate_end
aoutp_end outp_d outp_end output_end
aoutn_end outn_d outn_end output_end
aends [az_end az_b_end azd_end azd_b_end smp_end smp_b_end stb_end outp_end outn_end]
+ [END1 END2 END3 END4 END5 END6 END7 END8 END9] end_driver
.model gate_end d_buffer(rise_delay={edge} fall_delay={edge})
.model output_end d_buffer(rise_delay={out_edge} fall_delay={out_edge})
.model end_driver dac_bridge(out_low=0 out_high=1 out_undef=0.5 t_rise=1p t_fall=1p)

* input side
* a+ carries INP-INN in compare only, so the INN steps never reach g+. inject stands for the charge of
* the input gates, which is equal for both signs.
bap AP VSS v = (v(INP)-v(INN)+{inject})*v(SMP)/v(VDD)
cazp AP GP 1p
cinp GP VSS {cin}
cazm VSS GM 1p
cinm GM VSS {cin}

* auto-zero targets
* g+ moves by shift in the auto-zero of each full-scale period, where INN is off mid-supply, and by
* plus or minus in the auto-zero that follows it.
vtargetp TP VSS pwl(0 {vazp} 51.5n {vazp} 51.6n {vazp+shift} 64n {vazp+shift} 64.1n {vazp}
+ 76.5n {vazp} 76.6n {vazp+plus} 89n {vazp+plus} 89.1n {vazp}
+ 101.5n {vazp} 101.6n {vazp+shift} 114n {vazp+shift} 114.1n {vazp}
+ 126.5n {vazp} 126.6n {vazp+minus} 139n {vazp+minus} 139.1n {vazp})
vtargetm TM VSS {vazm}
sazp GP TP AZ VSS swaz
sazm GM TM AZ VSS swaz
.model swaz sw vt={vdd/2} vh=0.1 ron=10 roff=1e12

* preamplifier outputs, preamp times g+ - g-
bop OP VSS v = v(VDD)/2+{preamp/2}*(v(GP)-v(GM))
bom OM VSS v = v(VDD)/2-{preamp/2}*(v(GP)-v(GM))
.ends floz_azcomp
