* floz_azcomp stand-in for benches/azcomp_cycle.sp, ideal capacitors and switches with known waveforms
.param cin=0.25p
.param vazp=1.5 vazm=1.45
.param shift=300u plus=40u minus=-16u
.param vos=0 vos_from=1u vos_to=1u
.param flip_from=1u flip_to=1u
.param swing=1
.param inject=100u

.subckt floz_azcomp INP INN PHI_AZ PHI_AZD PHI_SMP STROBE OUTP OUTN IBIAS VDD VSS
rbias IBIAS VSS 100k

* input side
* a+ carries INP-INN in compare only, so the INN steps never reach g+. inject stands for the charge of
* the input gates, which is equal for both signs.
bap AP VSS v = (v(INP)-v(INN)+{inject})*v(PHI_SMP)/v(VDD)
cazp AP GP 1p
cinp GP VSS {cin}
cazm VSS GM 1p
cinm GM VSS {cin}

* auto-zero targets
* g+ moves by shift in the auto-zero of each full-scale cycle, where INN is off mid-supply, and by plus
* or minus in the auto-zero that follows it.
vtargetp TP VSS pwl(0 {vazp} 55.5n {vazp} 55.6n {vazp+shift} 67n {vazp+shift} 67.1n {vazp}
+ 80.5n {vazp} 80.6n {vazp+plus} 92n {vazp+plus} 92.1n {vazp}
+ 105.5n {vazp} 105.6n {vazp+shift} 117n {vazp+shift} 117.1n {vazp}
+ 130.5n {vazp} 130.6n {vazp+minus} 142n {vazp+minus} 142.1n {vazp})
vtargetm TM VSS {vazm}
sazp GP TP PHI_AZ VSS swaz
sazm GM TM PHI_AZ VSS swaz
.model swaz sw vt=1.65 vh=0.1 ron=10 roff=1e12

* decision
* The sign of INP-INN+vos is taken while STROBE is high and held. flip inverts OUTP alone.
vvos VOS VSS pwl(0 0 {vos_from} 0 {vos_from+0.1n} {vos} {vos_to} {vos} {vos_to+0.1n} 0)
vflip FLIP VSS pwl(0 0 {flip_from} 0 {flip_from+0.1n} 1 {flip_to} 1 {flip_to+0.1n} 0)
bdecide DECIDE VSS v = v(VDD)/2*(1+{swing}*tanh((v(INP)-v(INN)+v(VOS))/1e-4))
shold HOLD DECIDE STROBE VSS swhold
.model swhold sw vt=1.65 vh=0.1 ron=100 roff=1e12
chold HOLD VSS 10f
boutp OUTP VSS v = v(HOLD)+v(FLIP)*(v(VDD)-2*v(HOLD))
boutn OUTN VSS v = v(VDD)-v(HOLD)
.ends floz_azcomp
