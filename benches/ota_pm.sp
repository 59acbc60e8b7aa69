ota loop in reset, from the closed loop of the drawn core and from a tian probe on the leaves

* supplies
vdd vdd 0 {vdd}
vbench vbench 0 {vdd}
vlow low 0 0

* bias cell from a 100 na sink
xbias vbench 0 iin vbp vbn bias
isink iin 0 {iref}

* references through their source impedance
vcm_source vcm_source 0 {vcm} ac 0
rvcm vcm_source vcm 1k noisy=0
cvcm vcm 0 10p
vth_source vth_source 0 {vth}
rvth vth_source vth 1k
cvth vth 0 10p

* reset held by a kit inverter, trim code 16 through kit buffers
xrst rst low vbench 0 sg13g2_inv_1
xtrim0 trim0 low vbench 0 sg13g2_buf_1
xtrim1 trim1 low vbench 0 sg13g2_buf_1
xtrim2 trim2 low vbench 0 sg13g2_buf_1
xtrim3 trim3 low vbench 0 sg13g2_buf_1
xtrim4 trim4 vbench vbench 0 sg13g2_buf_1

* drawn core in reset, photodiode and comparator on its ports
* The core's vcm port is the ota's inp and its in port the ota's inn, so in/vcm is the follower's
* closed loop l/(1 + l) and gives the loop gain without a probe inside the extracted netlist.
xcore vdd 0 in out vcm rst low vbp trim0 trim1 trim2 trim3 trim4 core
cpd in 0 {cpd}
xcomparator vbench 0 out vth trip vbn comparator
xtrip_load trip_load trip vbench 0 sg13g2_buf_1

* the same loop from the leaf schematics, tian probe at the ota input
xleaf_ota vdd 0 vcm leaf_inn leaf_out vbp leaf_boost ota
xleaf_switch vdd 0 leaf_out leaf_in rst low leaf_boost reset_switch
xleaf_cf vbench 0 leaf_in leaf_out trim0 trim1 trim2 trim3 trim4 cf_array
cleaf_pd leaf_in 0 {cpd}
xleaf_comparator vbench 0 leaf_out vth leaf_trip vbn comparator
vprobe leaf_inn leaf_in 0 ac 0
iprobe 0 leaf_in 0 ac 0

.control
set num_threads=1
save v(in) v(vcm) v(leaf_in) v(leaf_inn) i(vprobe)
op

* closed loop of the core
alter vcm_source acmag=1
ac dec 40 1k 1g
let follower = v(in) / v(vcm)
let loop = follower / (1 - follower)
let loop_db = db(loop)
let loop_phase = 180 * cph(loop) / pi
let loop_mag = mag(loop)
meas ac crossing when loop_db=0
meas ac phase_crossing find loop_phase when loop_db=0
meas ac loop_10mhz find loop_mag at=10e6
let closed_db = db(follower)
meas ac peak_db max closed_db
let ugf_mhz = crossing / 1e6
let pm_deg = 180 + phase_crossing
print ugf_mhz pm_deg loop_10mhz peak_db

* tian probe on the leaves, voltage then current injection
alter vcm_source acmag=0
alter vprobe acmag=1
ac dec 40 1k 1g
let voltage_return = v(leaf_in)
let voltage_forward = v(leaf_inn)
alter vprobe acmag=0
alter iprobe acmag=1
ac dec 40 1k 1g
let current_forward = -i(vprobe)
let tv = -ac2.voltage_return / ac2.voltage_forward
let ti = (1 - current_forward) / current_forward
let leaf_loop = (tv * ti - 1) / (tv + ti + 2)
let leaf_db = db(leaf_loop)
let leaf_phase = 180 * cph(leaf_loop) / pi
meas ac leaf_crossing when leaf_db=0
meas ac leaf_phase_crossing find leaf_phase when leaf_db=0
let leaf_ugf_mhz = leaf_crossing / 1e6
let leaf_pm_deg = 180 + leaf_phase_crossing
print leaf_ugf_mhz leaf_pm_deg
.endc
.end
