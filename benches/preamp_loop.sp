floz_preamp held in auto-zero: operating point and loop gain

.param vinn = {vdd/2}

vdd vdd 0 {vdd}
ibias vdd ibias 10u
xdut gp gm op om vcm ibias vdd 0 floz_preamp
* latch input stand-in
clatchp op 0 30f
clatchm om 0 30f
* auto-zero capacitors, a+ and a- on INN
cazp gp in 1p
cazm gm in 1p
vin in 0 {vinn}
* feedback switches as their on-resistance
rswp bp gp 500
rswm bm gm 500
* loop probes, antisymmetric
vprobep bp om dc 0 ac 0
vprobem bm op dc 0 ac 0
iprobep 0 bp dc 0 ac 0
iprobem 0 bm dc 0 ac 0

.control
set num_threads=1
op
let idd_ua = -i(vdd)*1e6
let vcm_out_v = (v(op)+v(om))/2
let vcm_ref_v = v(vcm)
let vds_tail_v = v(xdut.tail)
let vds_in_v = v(xdut.x1)-v(xdut.tail)
let vds_casn_v = v(om)-v(xdut.x1)
let vsd_casp_v = v(xdut.y1)-v(om)
let vsd_load_v = v(vdd)-v(xdut.y1)
print idd_ua vcm_out_v vcm_ref_v
print vds_tail_v vds_in_v vds_casn_v vsd_casp_v vsd_load_v
* least margin over the worst saturation voltage of each device, from preamp_devices at 125 C
let margin_tail = vds_tail_v-0.24
let margin_in = vds_in_v-0.12
let margin_casn = vds_casn_v-0.16
let margin_casp = vsd_casp_v-0.28
let margin_load = vsd_load_v-0.38
let headroom_v = min(margin_tail, min(margin_in, min(margin_casn, min(margin_casp, margin_load))))
print headroom_v

* loop gain by voltage then current injection
alter @vprobep[acmag] = 1
alter @vprobem[acmag] = -1
ac dec 10 100 10g
alter @vprobep[acmag] = 0
alter @vprobem[acmag] = 0
alter @iprobep[acmag] = 1
alter @iprobem[acmag] = -1
ac dec 10 100 10g
let tv = -ac1.v(om)/ac1.v(bp)
let iout = ac2.i(vprobep)
let ti = iout/(1-iout)
let loop = (tv*ti-1)/(tv+ti+2)
let loop_db = db(loop)
let loop_deg = 180/pi*cph(loop)
meas ac ugf when loop_db=0
meas ac phase_ugf find loop_deg at=ugf
let dc_gain_db = loop_db[0]
let ugf_mhz = ugf/1e6
let pm_deg = 180 + phase_ugf
print dc_gain_db ugf_mhz pm_deg
.endc
.end
