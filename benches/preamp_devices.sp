floz_preamp device operating points in auto-zero, for the hand calculation (run with --schematic)

vdd vdd 0 {vdd}
ibias vdd ibias 10u
xdut gp gm op om vcm ibias vdd 0 floz_preamp
rswp gp om 500
rswm gm op 500
cazp gp 0 1p
cazm gm 0 1p
clatchp op 0 30f
clatchm om 0 30f

.control
set num_threads=1
op
let m1_id_ua = abs(@m.xdut.xm1.msky130_fd_pr__nfet_g5v0d10v5[id])*1e+06
print m1_id_ua
let m1_gm_us = abs(@m.xdut.xm1.msky130_fd_pr__nfet_g5v0d10v5[gm])*1e+06
print m1_gm_us
let m1_gds_us = abs(@m.xdut.xm1.msky130_fd_pr__nfet_g5v0d10v5[gds])*1e+06
print m1_gds_us
let m1_gmbs_us = abs(@m.xdut.xm1.msky130_fd_pr__nfet_g5v0d10v5[gmbs])*1e+06
print m1_gmbs_us
let m1_vdsat_v = abs(@m.xdut.xm1.msky130_fd_pr__nfet_g5v0d10v5[vdsat])*1
print m1_vdsat_v
let m1_cgg_ff = abs(@m.xdut.xm1.msky130_fd_pr__nfet_g5v0d10v5[cgg])*1e+15
print m1_cgg_ff
let m1_cgd_ff = abs(@m.xdut.xm1.msky130_fd_pr__nfet_g5v0d10v5[cgd])*1e+15
print m1_cgd_ff
let m3_id_ua = abs(@m.xdut.xm3.msky130_fd_pr__nfet_g5v0d10v5[id])*1e+06
print m3_id_ua
let m3_gm_us = abs(@m.xdut.xm3.msky130_fd_pr__nfet_g5v0d10v5[gm])*1e+06
print m3_gm_us
let m3_gds_us = abs(@m.xdut.xm3.msky130_fd_pr__nfet_g5v0d10v5[gds])*1e+06
print m3_gds_us
let m3_gmbs_us = abs(@m.xdut.xm3.msky130_fd_pr__nfet_g5v0d10v5[gmbs])*1e+06
print m3_gmbs_us
let m3_vdsat_v = abs(@m.xdut.xm3.msky130_fd_pr__nfet_g5v0d10v5[vdsat])*1
print m3_vdsat_v
let m3_cgg_ff = abs(@m.xdut.xm3.msky130_fd_pr__nfet_g5v0d10v5[cgg])*1e+15
print m3_cgg_ff
let m3_cgd_ff = abs(@m.xdut.xm3.msky130_fd_pr__nfet_g5v0d10v5[cgd])*1e+15
print m3_cgd_ff
let mt_id_ua = abs(@m.xdut.xmt.msky130_fd_pr__nfet_g5v0d10v5[id])*1e+06
print mt_id_ua
let mt_gm_us = abs(@m.xdut.xmt.msky130_fd_pr__nfet_g5v0d10v5[gm])*1e+06
print mt_gm_us
let mt_gds_us = abs(@m.xdut.xmt.msky130_fd_pr__nfet_g5v0d10v5[gds])*1e+06
print mt_gds_us
let mt_gmbs_us = abs(@m.xdut.xmt.msky130_fd_pr__nfet_g5v0d10v5[gmbs])*1e+06
print mt_gmbs_us
let mt_vdsat_v = abs(@m.xdut.xmt.msky130_fd_pr__nfet_g5v0d10v5[vdsat])*1
print mt_vdsat_v
let mt_cgg_ff = abs(@m.xdut.xmt.msky130_fd_pr__nfet_g5v0d10v5[cgg])*1e+15
print mt_cgg_ff
let mt_cgd_ff = abs(@m.xdut.xmt.msky130_fd_pr__nfet_g5v0d10v5[cgd])*1e+15
print mt_cgd_ff
let mc1_id_ua = abs(@m.xdut.xmc1.msky130_fd_pr__nfet_g5v0d10v5[id])*1e+06
print mc1_id_ua
let mc1_gm_us = abs(@m.xdut.xmc1.msky130_fd_pr__nfet_g5v0d10v5[gm])*1e+06
print mc1_gm_us
let mc1_gds_us = abs(@m.xdut.xmc1.msky130_fd_pr__nfet_g5v0d10v5[gds])*1e+06
print mc1_gds_us
let mc1_gmbs_us = abs(@m.xdut.xmc1.msky130_fd_pr__nfet_g5v0d10v5[gmbs])*1e+06
print mc1_gmbs_us
let mc1_vdsat_v = abs(@m.xdut.xmc1.msky130_fd_pr__nfet_g5v0d10v5[vdsat])*1
print mc1_vdsat_v
let mc1_cgg_ff = abs(@m.xdut.xmc1.msky130_fd_pr__nfet_g5v0d10v5[cgg])*1e+15
print mc1_cgg_ff
let mc1_cgd_ff = abs(@m.xdut.xmc1.msky130_fd_pr__nfet_g5v0d10v5[cgd])*1e+15
print mc1_cgd_ff
let m5_id_ua = abs(@m.xdut.xm5.msky130_fd_pr__pfet_g5v0d10v5[id])*1e+06
print m5_id_ua
let m5_gm_us = abs(@m.xdut.xm5.msky130_fd_pr__pfet_g5v0d10v5[gm])*1e+06
print m5_gm_us
let m5_gds_us = abs(@m.xdut.xm5.msky130_fd_pr__pfet_g5v0d10v5[gds])*1e+06
print m5_gds_us
let m5_gmbs_us = abs(@m.xdut.xm5.msky130_fd_pr__pfet_g5v0d10v5[gmbs])*1e+06
print m5_gmbs_us
let m5_vdsat_v = abs(@m.xdut.xm5.msky130_fd_pr__pfet_g5v0d10v5[vdsat])*1
print m5_vdsat_v
let m5_cgg_ff = abs(@m.xdut.xm5.msky130_fd_pr__pfet_g5v0d10v5[cgg])*1e+15
print m5_cgg_ff
let m5_cgd_ff = abs(@m.xdut.xm5.msky130_fd_pr__pfet_g5v0d10v5[cgd])*1e+15
print m5_cgd_ff
let m7_id_ua = abs(@m.xdut.xm7.msky130_fd_pr__pfet_g5v0d10v5[id])*1e+06
print m7_id_ua
let m7_gm_us = abs(@m.xdut.xm7.msky130_fd_pr__pfet_g5v0d10v5[gm])*1e+06
print m7_gm_us
let m7_gds_us = abs(@m.xdut.xm7.msky130_fd_pr__pfet_g5v0d10v5[gds])*1e+06
print m7_gds_us
let m7_gmbs_us = abs(@m.xdut.xm7.msky130_fd_pr__pfet_g5v0d10v5[gmbs])*1e+06
print m7_gmbs_us
let m7_vdsat_v = abs(@m.xdut.xm7.msky130_fd_pr__pfet_g5v0d10v5[vdsat])*1
print m7_vdsat_v
let m7_cgg_ff = abs(@m.xdut.xm7.msky130_fd_pr__pfet_g5v0d10v5[cgg])*1e+15
print m7_cgg_ff
let m7_cgd_ff = abs(@m.xdut.xm7.msky130_fd_pr__pfet_g5v0d10v5[cgd])*1e+15
print m7_cgd_ff
let mc5_id_ua = abs(@m.xdut.xmc5.msky130_fd_pr__pfet_g5v0d10v5[id])*1e+06
print mc5_id_ua
let mc5_gm_us = abs(@m.xdut.xmc5.msky130_fd_pr__pfet_g5v0d10v5[gm])*1e+06
print mc5_gm_us
let mc5_gds_us = abs(@m.xdut.xmc5.msky130_fd_pr__pfet_g5v0d10v5[gds])*1e+06
print mc5_gds_us
let mc5_gmbs_us = abs(@m.xdut.xmc5.msky130_fd_pr__pfet_g5v0d10v5[gmbs])*1e+06
print mc5_gmbs_us
let mc5_vdsat_v = abs(@m.xdut.xmc5.msky130_fd_pr__pfet_g5v0d10v5[vdsat])*1
print mc5_vdsat_v
let mc5_cgg_ff = abs(@m.xdut.xmc5.msky130_fd_pr__pfet_g5v0d10v5[cgg])*1e+15
print mc5_cgg_ff
let mc5_cgd_ff = abs(@m.xdut.xmc5.msky130_fd_pr__pfet_g5v0d10v5[cgd])*1e+15
print mc5_cgd_ff
.endc
.end
