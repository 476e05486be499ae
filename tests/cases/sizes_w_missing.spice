* sizes parser: W absent
.subckt sizes_bad A B VSS
XM1 A B VSS VSS sky130_fd_pr__nfet_g5v0d10v5 L=0.5 nf=1 m=1
.ends sizes_bad
