* floz_preamp: telescopic-cascode preamplifier with continuous CMFB, sized by hand
.subckt floz_preamp GP GM OP OM VCM IBIAS VDD VSS

* input pair, four fingers each, common centroid
XM1 X1 GP TAIL VSS sky130_fd_pr__nfet_g5v0d10v5 W=21 L=0.5 nf=1 m=4
XM2 X2 GM TAIL VSS sky130_fd_pr__nfet_g5v0d10v5 W=21 L=0.5 nf=1 m=4
XMD1 VSS VSS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=21 L=0.5 nf=1 m=4

* cascodes and loads
XM3 OM VCASN X1 VSS sky130_fd_pr__nfet_g5v0d10v5 W=40 L=0.5 nf=4 m=1
XM4 OP VCASN X2 VSS sky130_fd_pr__nfet_g5v0d10v5 W=40 L=0.5 nf=4 m=1
XM7 OM VCASP Y1 VDD sky130_fd_pr__pfet_g5v0d10v5 W=40 L=0.5 nf=4 m=1
XM8 OP VCASP Y2 VDD sky130_fd_pr__pfet_g5v0d10v5 W=40 L=0.5 nf=4 m=1
XM5 Y1 VPL VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=40 L=1 nf=4 m=1
XM6 Y2 VPL VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=40 L=1 nf=4 m=1
XMT TAIL IBIAS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=80 L=1 nf=8 m=1

* common-mode feedback
XMC1 VDD OP CS1 VSS sky130_fd_pr__nfet_g5v0d10v5 W=8 L=1 nf=1 m=1
XMC2 VPL VCM CS1 VSS sky130_fd_pr__nfet_g5v0d10v5 W=8 L=1 nf=1 m=1
XMC3 VDD OM CS2 VSS sky130_fd_pr__nfet_g5v0d10v5 W=8 L=1 nf=1 m=1
XMC4 VPL VCM CS2 VSS sky130_fd_pr__nfet_g5v0d10v5 W=8 L=1 nf=1 m=1
XMCT1 CS1 IBIAS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=8 L=1 nf=2 m=1
XMCT2 CS2 IBIAS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=8 L=1 nf=2 m=1
XMC5 VPL VPL VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=8 L=1 nf=1 m=1

* bias
XMB0 IBIAS IBIAS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=4 L=1 nf=1 m=1
XMB1 VBP IBIAS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=4 L=1 nf=1 m=1
XMB2 VCASP IBIAS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=4 L=1 nf=1 m=1
XMP0 VBP VBP VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=4 L=1 nf=1 m=1
XMP1 VCM VBP VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=4 L=1 nf=1 m=1
XMP2 VCASN VBP VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=4 L=1 nf=1 m=1
XMPC VCASP VCASP VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=1.5 L=3 nf=1 m=1

* CM reference and NMOS cascode bias
XMRB VCM VCM RA VSS sky130_fd_pr__nfet_g5v0d10v5 W=8.4 L=0.5 nf=1 m=1
XMRA RA RA VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=20 L=1 nf=4 m=1
XMCB VCASN VCASN CA VSS sky130_fd_pr__nfet_g5v0d10v5 W=4 L=0.5 nf=1 m=1
XMCA CA CA VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=2.5 L=2 nf=1 m=1
.ends floz_preamp
