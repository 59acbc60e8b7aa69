ota open loop in the integrating configuration

* supplies, the ota alone on vdd
vdd vdd 0 {vdd}
vbench vbench 0 {vdd}
vlow low 0 0

* bias cell from a 100 na sink
xbias vbench 0 iin vbp vbn bias
isink iin 0 {iref}

* references through their source impedance
vcm_source vcm_source 0 {vcm}
rvcm vcm_source inp 1k noisy=0
cvcm inp 0 10p
vth_source vth_source 0 {vth}
rvth vth_source vth 1k
cvth vth 0 10p

* trim code 16 through kit buffers
xtrim0 trim0 low vbench 0 sg13g2_buf_1
xtrim1 trim1 low vbench 0 sg13g2_buf_1
xtrim2 trim2 low vbench 0 sg13g2_buf_1
xtrim3 trim3 low vbench 0 sg13g2_buf_1
xtrim4 trim4 vbench vbench 0 sg13g2_buf_1

* ota with its integrating load
xdut vdd 0 inp inn out vbp low ota
vprobe inn in 0 ac 1
xcf vbench 0 in out trim0 trim1 trim2 trim3 trim4 cf_array
cpd in 0 {cpd}
xcomparator vbench 0 out vth trip vbn comparator
xtrip_load trip_load trip vbench 0 sg13g2_buf_1

* dc hold, open above 0.2 hz
* The 1 th inductor only fixes the operating point, and vshift moves out to the top of its swing.
lhold out hold 1t
vshift hold in 0

.control
set num_threads=1
save v(out) v(in) v(inn) i(vprobe) i(vdd)

* operating point with out at vcm
op
let idd_ua = -i(vdd) * 1e6
let ig_inn_pa = abs(i(vprobe)) * 1e12
let gm2_ms = @n.xdut.xdriver.nsg13_lv_nmos[gm] * 1e3
let tail_margin_mv = (abs(@n.xdut.xtail.nsg13_lv_pmos[vds]) - abs(@n.xdut.xtail.nsg13_lv_pmos[vdss])) * 1e3
let out_low_v = v(out)
print idd_ua ig_inn_pa gm2_ms tail_margin_mv out_low_v

* open loop gain and integrating loop
ac dec 20 1 1g
let gain = -v(out) / v(inn)
let loop = -v(in) / v(inn)
let gain_curve = db(gain)
let loop_curve = db(loop)
let loop_phase = 180 * cph(loop) / pi
meas ac gain_low_db find gain_curve at=1
meas ac gain_1mhz_db find gain_curve at=1e6
meas ac loop_crossing when loop_curve=0
meas ac loop_phase_crossing find loop_phase when loop_curve=0
let gbw_mhz = 10^(gain_1mhz_db / 20)
let ugf_int_khz = loop_crossing / 1e3
let pm_int_deg = 180 + loop_phase_crossing
print gbw_mhz ugf_int_khz pm_int_deg
set gain_low_value = "$&gain_low_db"

* input noise, which needs every node saved
save all
noise v(out) vprobe dec 20 100 100meg
setplot previous
let en_1khz_nv = inoise_spectrum[20] * 1e9
let en_1mhz_nv = inoise_spectrum[80] * 1e9
print en_1khz_nv en_1mhz_nv

* out at the top of its swing
alter vshift dc=0.35
op
let out_high_v = v(out)
print out_high_v
ac lin 1 1 1
let gain_high = -v(out) / v(inn)
let gain_high_db = db(gain_high)
let gain_low = $gain_low_value
let gain_db = gain_low
if gain_high_db < gain_low
  let gain_db = gain_high_db
end
print gain_high_db gain_db
.endc
.end
