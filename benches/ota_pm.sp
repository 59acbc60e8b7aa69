ota loop in reset, tian probe at the ota input

* supplies
vdd vdd 0 {vdd}
vbench vbench 0 {vdd}
vlow low 0 0

* bias cell from a 100 na sink
xbias vbench 0 iin vbp vbn bias
isink iin 0 {iref}

* references through their source impedance
vcm_source vcm_source 0 {vcm} ac 0
rvcm vcm_source inp 1k noisy=0
cvcm inp 0 10p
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

* loop: ota, closed switch, photodiode, cf and the comparator on out
xota vdd 0 inp inn out vbp boost ota
xswitch vdd 0 out in rst boost reset_switch
xcf vbench 0 in out trim0 trim1 trim2 trim3 trim4 cf_array
cpd in 0 {cpd}
xcomparator vbench 0 out vth trip vbn comparator
xtrip_load trip_load trip vbench 0 sg13g2_buf_1

* probe, zero at dc
vprobe inn in 0 ac 1
iprobe 0 in 0 ac 0

.control
set num_threads=1
save v(in) v(inn) v(inp) i(vprobe)
op

* voltage injection
ac dec 40 1k 1g
let voltage_return = v(in)
let voltage_forward = v(inn)

* current injection
alter vprobe acmag=0
alter iprobe acmag=1
ac dec 40 1k 1g
let current_forward = -i(vprobe)

* tian combination, loop = (tv ti - 1) / (tv + ti + 2)
let tv = -ac1.voltage_return / ac1.voltage_forward
let ti = (1 - current_forward) / current_forward
let loop = (tv * ti - 1) / (tv + ti + 2)
let loop_db = db(loop)
let loop_phase = 180 * cph(loop) / pi
meas ac crossing when loop_db=0
meas ac phase_crossing find loop_phase when loop_db=0
let ugf_mhz = crossing / 1e6
let pm_deg = 180 + phase_crossing
let loop_mag = mag(loop)
meas ac loop_10mhz find loop_mag at=10e6
print ugf_mhz pm_deg loop_10mhz

* closed loop from vcm to the photodiode node, peaking as a check of the probe
alter iprobe acmag=0
alter vcm_source acmag=1
ac dec 40 1k 1g
let closed_db = db(v(in) / v(inp))
meas ac peak_db max closed_db

* reset noise on the photodiode, times cpd/cf = 28 at out after release
alter vcm_source acmag=0
save all
noise v(in) vcm_source dec 20 10k 1g
let reset_noise_out_mv = onoise_total * 28e3
print reset_noise_out_mv
.endc
.end
