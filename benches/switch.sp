reset switch: on resistance, release charge and off leakage

* supplies
vdd vdd 0 {vdd}
vbench vbench 0 {vdd}
vlow low 0 0

* bias cell from a 100 na sink
xbias vbench 0 iin vbp vbn bias
isink iin 0 {iref}

* references through their source impedance
vcm_source vcm_source 0 {vcm}
rvcm vcm_source vcm 1k
cvcm vcm 0 10p
vth_source vth_source 0 {vth}
rvth vth_source vth 1k
cvth vth 0 10p

* on resistance, 10 ua through the closed switch with b at vcm
xron_rst ron_rst low vbench 0 sg13g2_inv_1
iron vbench ron_a 10u
xron vdd 0 ron_a ron_b ron_rst low ron_boost reset_switch
vron_b ron_b vcm_source 0

* off leakage from b, a at vth and b at vcm
xleak_rst leak_rst vbench vbench 0 sg13g2_inv_1
rleak_a vth_source leak_a 1k
xleak vdd 0 leak_a leak_b leak_rst vbench leak_boost reset_switch
vleak_b leak_b vcm_source 0

* release: ota on a, photodiode and cf on b, rst from a kit inverter and release from a kit buffer
* The drive rises at 1 us, so rst falls and the main nmos opens from the dc operating point. release rises
* 600 ns later, 30 clk periods as the calibration logic times it after the rise of fclk.
xtrim0 trim0 low vbench 0 sg13g2_buf_1
xtrim1 trim1 low vbench 0 sg13g2_buf_1
xtrim2 trim2 low vbench 0 sg13g2_buf_1
xtrim3 trim3 low vbench 0 sg13g2_buf_1
xtrim4 trim4 vbench vbench 0 sg13g2_buf_1
vdrive drive 0 pwl(0 0 1u 0 1.002u {vdd})
xrst rst drive vbench 0 sg13g2_inv_1
vrelease_drive release_drive 0 pwl(0 0 1.6u 0 1.6001u {vdd})
xrelease release release_drive vbench 0 sg13g2_buf_1
xota vdd 0 vcm in out vbp boost ota
xdut vdd 0 out in rst release boost reset_switch
xcf vbench 0 in out trim0 trim1 trim2 trim3 trim4 cf_array
cpd in 0 {cpd}
xcomparator vbench 0 out vth trip vbn comparator
xtrip_load trip_load trip vbench 0 sg13g2_buf_1

* release at 500 na, the copy that shows the mode change on out
* The photocurrent stops at 2.4 us, after the measured window, so out never runs into the rail.
iramp in_ramp 0 pwl(0 500n 2.4u 500n 2.41u 0)
xota_ramp vdd 0 vcm in_ramp out_ramp vbp boost_ramp ota
xswitch_ramp vdd 0 out_ramp in_ramp rst release boost_ramp reset_switch
xcf_ramp vbench 0 in_ramp out_ramp trim0 trim1 trim2 trim3 trim4 cf_array
cpd_ramp in_ramp 0 {cpd}
xcomparator_ramp vbench 0 out_ramp vth trip_ramp vbn comparator
xtrip_load_ramp trip_load_ramp trip_ramp vbench 0 sg13g2_buf_1

* boosted reset loop with the main nmos open and the trailing devices closed, as between rst and release
vcm_loop_source vcm_loop_source 0 {vcm} ac 1
rvcm_loop vcm_loop_source vcm_loop 1k
cvcm_loop vcm_loop 0 10p
xota_loop vdd 0 vcm_loop in_loop out_loop vbp boost_loop ota
xswitch_loop vdd 0 out_loop in_loop leak_rst low boost_loop reset_switch
xcf_loop vbench 0 in_loop out_loop trim0 trim1 trim2 trim3 trim4 cf_array
cpd_loop in_loop 0 {cpd}
xcomparator_loop vbench 0 out_loop vth trip_loop vbn comparator

* cf at this corner, from the current of a second array at 1 mhz
vmeter meter_bot 0 dc {vcm} ac 1
vmeter_top meter_top 0 {vcm}
xcf_meter vbench 0 meter_top meter_bot trim0 trim1 trim2 trim3 trim4 cf_array

.control
set num_threads=1
save v(ron_a) v(ron_b) i(vleak_b) i(vmeter_top) v(out) v(in) v(rst) v(xdut.gate_trail) v(out_ramp) v(in_loop) v(vcm_loop)
op
let ron_ohm = (v(ron_a) - v(ron_b)) / 10e-6
let leak_off_pa = abs(i(vleak_b)) * 1e12
print ron_ohm leak_off_pa

* six time constants of the boosted loop, against the 28 clk cycles of the release count
ac dec 40 10k 100meg
let follower = v(in_loop) / v(vcm_loop)
let loop = follower / (1 - follower)
let loop_db = db(loop)
let loop_phase = 180 * cph(loop) / pi
meas ac loop_crossing when loop_db=0
meas ac loop_phase_crossing find loop_phase when loop_db=0
let boost_ugf_mhz = loop_crossing / 1e6
let boost_pm_deg = 180 + loop_phase_crossing
let six_tau_ns = 6e9 / (2 * pi * loop_crossing)
print boost_ugf_mhz boost_pm_deg six_tau_ns

ac lin 1 1meg 1meg
let cf_pf = abs(i(vmeter_top)) / (2 * pi * 1e6) * 1e12
set cf_value = "$&cf_pf"
print cf_pf

* release transient
* The charge of both openings follows from the settled steps of out and in against their levels before rst
* falls, with the leakage drift taken out by a line through 3.1 us and 4.6 us.
tran 0.2n 4.6u
meas tran release_time when v(xdut.gate_trail)=0.6 fall=1
meas tran out_before avg v(out) from=0.9u to=0.99u
meas tran in_before avg v(in) from=0.9u to=0.99u
meas tran out_early find v(out) at=3.1u
meas tran out_late find v(out) at=4.6u
meas tran in_early find v(in) at=3.1u
meas tran in_late find v(in) at=4.6u
let out_step = out_early + (out_early - out_late) * (3.1u - release_time) / 1.5u - out_before
let in_step = in_early + (in_early - in_late) * (3.1u - release_time) / 1.5u - in_before
let cf = $cf_value * 1e-12
let cpd_value = @cpd[capacitance]
let q_inject_signed_fc = (cpd_value * in_step + cf * (in_step - out_step)) * 1e15
let q_inject_fc = abs(q_inject_signed_fc)
let release_ns = (release_time - 1u) * 1e9
let out_step_mv = out_step * 1e3
print q_inject_fc q_inject_signed_fc release_ns out_step_mv

* ramp after release, against the line through out 0.5 us and 0.65 us after the trailing release
let time_a = release_time + 0.5u
let time_b = release_time + 0.65u
let time_from = release_time + 0.3u
meas tran ramp_before avg v(out_ramp) from=1.5u to=1.59u
meas tran ramp_a find v(out_ramp) at=$&time_a
meas tran ramp_b find v(out_ramp) at=$&time_b
let ramp_slope = (ramp_b - ramp_a) / 0.15u
let ramp_line = ramp_a + ramp_slope * (time - time_a)
let ramp_deviation = abs(v(out_ramp) - ramp_line)
meas tran ramp_deviation_max max ramp_deviation from=$&time_from to=$&time_b
let ramp_slope_v_us = ramp_slope * 1e-6
let ramp_lag_ns = 1e9 * (time_a - (ramp_a - ramp_before) / ramp_slope - release_time)
let ramp_deviation_mv = ramp_deviation_max * 1e3
print ramp_slope_v_us ramp_lag_ns ramp_deviation_mv
wrdata release.txt v(out_ramp)
.endc
.end
