* linear stand-in for floz_preamp, for testing the measurements of benches/preamp.sp
.subckt floz_preamp GP GM OP OM VCM IBIAS VDD VSS
.param gmt=1.5m rot=200k cint=0.2p coutt=0.1p
.param tail=0.8 cascode=1.2 load=2.5
gpos VSS OP GP GM {gmt/2}
gneg OM VSS GP GM {gmt/2}
rop OP VB {rot}
rom OM VB {rot}
cop OP VSS {coutt}
com OM VSS {coutt}
cgp GP VSS {cint}
cgm GM VSS {cint}
vb VB VSS 1.85
rvcm VCM VB 1
rib IBIAS VSS 1k
idd VDD VSS 290u
vtail TAIL VSS {tail}
vx1 X1 VSS {cascode}
vy1 Y1 VSS {load}
.ends floz_preamp
