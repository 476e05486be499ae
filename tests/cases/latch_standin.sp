* behavioural stand-in for floz_latch, for testing the measurements of benches/latch.sp
.subckt floz_latch INP INN STROBE OUTP OUTN VDD VSS
.param tau=100p kick=0.5 offset=0 growth=1 delay_plus=0.3n delay_minus=0.3n jump=0 swap=0 lift=0 flip_start=0 flip_end=0

* regeneration, d = LP - LN, held at jump while STROBE is low
* d + kick*(vid - offset) grows as exp(t/tau) from the strobe crossing VDD/2.
cd d VSS 1p
bgrow VSS d i = v(strobe,vss) > v(vdd,vss)/2 ?
+ 1p/tau*(growth*v(d)+kick*(v(inp,inn)-offset)) : jump-v(d)
bclamp d VSS i = v(d) > 3 ? 10*(v(d)-3) : (v(d) < -3 ? 10*(v(d)+3) : 0)
bln LN VSS v = v(vdd,vss)/2-v(d)/2
blp LP VSS v = v(vdd,vss)/2+v(d)/2

* output latch, state +1 after d passes +1 V and -1 after d passes -1 V
* The state crosses zero delay_plus or delay_minus after d passes the threshold.
cstate state VSS 1p
rstate state VSS 1e12
bset VSS state i = v(d) > 1 ? 0.6931472p/delay_plus*(1-v(state)) :
+ (v(d) < -1 ? 0.6931472p/delay_minus*(-1-v(state)) : 0)

* faults: swapped outputs, outputs inverted from flip_start to flip_end, outputs lifted
bsign sign VSS v = v(state)*(swap > 0.5 ? -1 : 1)*(time > flip_start && time < flip_end ? -1 : 1)
boutp OUTP VSS v = v(vdd,vss)/2*(1+v(sign))+lift
boutn OUTN VSS v = v(vdd,vss)/2*(1-v(sign))+lift
.ends floz_latch
