core alone: release charge on the input node, and the feedback capacitance at trim code 16

* supplies
vdd vdd 0 {vdd}
vbench vbench 0 {vdd}
vlow low 0 0

* vbp from one 5 ua bias unit
xbias_unit vbp vbp vbench vbench sg13_lv_pmos w=4u l=1u
ibias vbp 0 5u

* vcm through its source impedance
vcm_source vcm_source 0 {vcm}
rvcm vcm_source vcm 1k
cvcm vcm 0 10p

* photodiode, 28 pf with a 1 gohm shunt, dark until 3.5 us and then 250 na
cpd in 0 {cpd}
rpd in vcm_source 1g
ipd in 0 pwl(0 0 3.5u 0 3.51u 250n)

* trim code 16, rst and release through kit cells
* rst falls at 1 us and release rises 600 ns later, 30 clk periods as the calibration logic times it.
xtrim0 trim0 low vbench 0 sg13g2_buf_1
xtrim1 trim1 low vbench 0 sg13g2_buf_1
xtrim2 trim2 low vbench 0 sg13g2_buf_1
xtrim3 trim3 low vbench 0 sg13g2_buf_1
xtrim4 trim4 vbench vbench 0 sg13g2_buf_1
vdrive drive 0 pwl(0 0 1u 0 1.002u {vdd})
xrst rst drive vbench 0 sg13g2_inv_1
vrelease_drive release_drive 0 pwl(0 0 1.6u 0 1.6001u {vdd})
xrelease release release_drive vbench 0 sg13g2_buf_1

xdut vdd 0 in out vcm rst release vbp trim0 trim1 trim2 trim3 trim4 core

* comparator input pair gates as the load on out
xload_plus load_drain out load_tail 0 sg13_lv_nmos w=40u l=2u ng=8
xload_minus load_drain vth_load load_tail 0 sg13_lv_nmos w=40u l=2u ng=8
vth_load vth_load 0 {vth}
vload_drain load_drain 0 {vdd}
iload_tail load_tail 0 10u

* swing probe, vth - vcm
vswing_probe swing_probe 0 {vth-vcm}

.control
set num_threads=1
save v(out) v(in) v(swing_probe)
tran 0.2n 4.9u

* both openings in the dark, the levels settled 1.8 us after release against those before rst falls
meas tran out_before avg v(out) from=0.9u to=0.99u
meas tran in_before avg v(in) from=0.9u to=0.99u
meas tran out_after find v(out) at=3.4u
meas tran in_after find v(in) at=3.4u

* ramp slope from 3.9 us to 4.7 us
meas tran ramp_early find v(out) at=3.9u
meas tran ramp_late find v(out) at=4.7u
let cf = 250e-9 * 0.8e-6 / (ramp_late - ramp_early)
let cf16_ff = cf * 1e15
let swing = v(swing_probe)[0]
let q16_fc = cf16_ff * swing

let out_step = out_after - out_before
let in_step = in_after - in_before
let cpd_value = @cpd[capacitance]
let q_release_signed_fc = (cpd_value * in_step + cf * (in_step - out_step)) * 1e15
let q_release_fc = abs(q_release_signed_fc)
let out_step_mv = out_step * 1e3
print cf16_ff q16_fc q_release_fc q_release_signed_fc out_step_mv
.endc
.end
