* stand-in for floz_caps: known capacitors with series resistance, plate parasitics and cross coupling
.subckt floz_caps AP GP AM GM VSS
.param cpos=1p cneg=1p rseries=2k cbottom=0.2p ctop=30f ccross=10f
cpos GP XP {cpos}
rpos XP AP {rseries}
cneg GM XM {cneg}
rneg XM AM {rseries}
cbottomp AP VSS {cbottom}
cbottomm AM VSS {cbottom}
ctopp GP VSS {ctop}
ctopm GM VSS {ctop}
ccrossp GP AM {ccross}
ccrossm GM AP {ccross}
.ends floz_caps
