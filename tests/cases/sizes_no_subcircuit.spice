* sizes parser: the wanted subcircuit is absent
.subckt sizes_other A B VSS
XM1 A B VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=4 L=0.5 nf=1 m=1
.ends sizes_other
