* second-order stand-in for the common-mode loop of floz_preamp, for tests/py/test_preamp_cm.py
.subckt floz_preamp GP GM OP OM VCM IBIAS VDD VSS
.param rt=1.5k lt=1.6u ct=1.6p
.param gain=100

* reference input
* The 100k load turns the bench's 1 uF coupling into a step that decays with 100 ms. Over the
* 60 ns run it droops by 6e-7 of its height, which the tests neglect.
vb VB VSS 1.85
rvcm VCM VB 100k

* output common mode
* A series RLC driven by the reference gives 1/(LC s^2 + RC s + 1) on its capacitor, so the
* natural frequency is 1/sqrt(LC) and the damping R/2 sqrt(C/L).
edrive DRIVE VSS VCM VB 1
rtank DRIVE TANKL {rt}
ltank TANKL TANK {lt}
ctank TANK VSS {ct}

* differential output
* The gates only sense, so the bench's 500 Ohm switches and 1 pF capacitors close a differential
* loop of gain 100 that holds OP equal to OM.
ediff DIFF VSS GP GM {gain}
ehalfp HALFP VB DIFF VSS 0.5
ehalfm HALFM VB DIFF VSS -0.5
eop OP HALFP TANK VSS 1
eom OM HALFM TANK VSS 1

rib IBIAS VSS 1k
.ends floz_preamp
