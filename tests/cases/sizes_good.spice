* sizes parser: good netlist
.subckt sizes_good INP INM OUT VDD VSS
XM1 OUT INP TAIL VSS sky130_fd_pr__nfet_g5v0d10v5 W=21 L=0.5 nf=1 m=4
XM2 OUT INM TAIL VSS sky130_fd_pr__nfet_g5v0d10v5
+ w=40 l=1 nf=4
XM3 OUT VSS VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=1.5 L=3 nf=1 m=1 ; load
.ends sizes_good
