comparator ramp delay, offset, tail headroom, ctrl sequence and bias units

* supplies and references
vdd vdd 0 {vdd}
vsupply vdd supply 0
vbias_supply vdd bias_supply 0
vth_source vth_source 0 {vth}
rvth vth_source vth 1k
cvth vth 0 10p
vcm_source vcm_source 0 {vcm}
rvcm vcm_source vcm 1k
cvcm vcm 0 10p

* frame clock through kit inverters, one frame a slope
vfclk fclk_source 0 pwl(0 0 0.2u 0 0.202u {vdd} 3.0u {vdd} 3.002u 0 3.2u 0 3.202u {vdd}
+ 4.8u {vdd} 4.802u 0 5.0u 0 5.002u {vdd} 5.7u {vdd} 5.702u 0 5.9u 0 5.902u {vdd})
xfclk1 fclk_bar fclk_source vdd 0 sg13g2_inv_1
xfclk2 fclk fclk_bar vdd 0 sg13g2_inv_2

* release 50 ns after each rise of fclk, well before each ramp crosses vth, low with fclk
vrelease release_source 0 pwl(0 0 0.25u 0 0.2501u {vdd} 3.0u {vdd} 3.0001u 0 3.25u 0 3.2501u {vdd}
+ 4.8u {vdd} 4.8001u 0 5.05u 0 5.0501u {vdd} 5.7u {vdd} 5.7001u 0 5.95u 0 5.9501u {vdd})
xrelease release release_source vdd 0 sg13g2_buf_1

* ramps of 0.05, 0.1 and 0.4 v/us through the 0.7 v threshold
vramp ramp 0 dc 0.6 pwl(0 0.6 0.4u 0.6 2.8u 0.72 2.9u 0.72 2.905u 0.6
+ 3.4u 0.6 4.6u 0.72 4.7u 0.72 4.705u 0.6
+ 5.2u 0.6 5.5u 0.72 5.6u 0.72 5.605u 0.6)
rramp ramp inp 1k

* device under test with its bias and next stages
ibias iin 0 {iref}
xbias bias_supply 0 iin vbp vbn bias
xdut supply 0 inp vth out vbn comparator
xctrl vdd 0 fclk out release pw rst ctrl
xpw_load pw_load pw vdd 0 sg13g2_buf_1
xrst_load vdd 0 vcm vcm rst release rst_boost reset_switch

* bias units, drains held at the diode voltages
xprobe_n probe_n vbn 0 0 sg13_lv_nmos w=8u l=8u ng=1
eprobe_n probe_n_drive 0 vbn 0 1
vprobe_n probe_n_drive probe_n 0
xprobe_p probe_p vbp vdd vdd sg13_lv_pmos w=4u l=1u ng=1
eprobe_p probe_p_drive 0 vbp 0 1
vprobe_p probe_p probe_p_drive 0

* bias start-up from a 1 us supply ramp
vramp_supply ramp_supply 0 pwl(0 0 1u {vdd})
iramp_bias ramp_iin 0 {iref}
xramp_bias ramp_supply 0 ramp_iin ramp_vbp ramp_vbn bias
xramp_n ramp_n ramp_vbn 0 0 sg13_lv_nmos w=8u l=8u ng=1
vramp_n ramp_supply ramp_n 0

.control
set num_threads=1

* operating point with fclk low
op
let unit_n_ua = i(vprobe_n)*1e6
let unit_p_ua = i(vprobe_p)*1e6
let ibias_ua = i(vbias_supply)*1e6
let start_cleared = (v(rst) gt v(vdd)/2) & (v(xctrl.tripped) lt v(vdd)/2) & (v(pw) lt v(vdd)/2)
print unit_n_ua unit_p_ua ibias_ua start_cleared
set cleared = "$&start_cleared"

* tail headroom over the input range
save @n.xdut.xtail.nsg13_lv_nmos[vsat] v(vdd)
dc vramp 0.35 0.8 0.005
let margin = @n.xdut.xtail.nsg13_lv_nmos[vsat]*1e3
meas dc tail_margin_mv min margin

* static trip points, fclk low keeps the latch clear so armed follows trip
save v(inp) v(out) v(xctrl.armed) v(vdd)
dc vramp 0.65 0.75 0.0005
let half = v(vdd)[0]/2
meas dc coarse when v(out)=half rise=1
let low = coarse-0.002
let high = coarse+0.002
dc vramp $&low $&high 5e-6
let half = v(vdd)[0]/2
meas dc trip_out when v(out)=half rise=1
meas dc trip_pw when v(xctrl.armed)=half fall=1
let offset_mv = (trip_pw-0.7)*1e3
let offset_out_mv = (trip_out-0.7)*1e3
print offset_mv offset_out_mv

* ramps
save v(vdd) v(vth) v(inp) v(out) v(pw) i(vsupply)
tran 0.5n 6.1u
meas tran supply_level find v(vdd) at=1u
let half = supply_level/2
meas tran cross50 when v(inp)=v(vth) rise=1
meas tran cross100 when v(inp)=v(vth) rise=2
meas tran cross400 when v(inp)=v(vth) rise=3
meas tran pwfall50 when v(pw)=half fall=1
meas tran pwfall100 when v(pw)=half fall=2
meas tran pwfall400 when v(pw)=half fall=3
meas tran outrise50 when v(out)=half rise=1
meas tran outrise100 when v(out)=half rise=2
meas tran outrise400 when v(out)=half rise=3
let delay_50_ns = (pwfall50-cross50)*1e9
let delay_100_ns = (pwfall100-cross100)*1e9
let delay_400_ns = (pwfall400-cross400)*1e9
let delay_slope_ns = delay_100_ns-delay_400_ns
let out_50_ns = (outrise50-cross50)*1e9
let out_100_ns = (outrise100-cross100)*1e9
let out_400_ns = (outrise400-cross400)*1e9
let out_slope_ns = out_100_ns-out_400_ns

* supply current, idle and tripped
meas tran idd_idle avg i(vsupply) from=0.1u to=0.3u
meas tran idd_tripped avg i(vsupply) from=2.7u to=2.85u
let idd_ua = idd_tripped*1e6
let idd_idle_ua = idd_idle*1e6

* ctrl sequence, pw raised by release, ended by trip, raised again after fclk low
meas tran pw_armed find v(pw) at=0.3u
meas tran pw_tripped find v(pw) at=2.85u
meas tran pw_rearmed find v(pw) at=3.3u
meas tran pw_last find v(pw) at=6.05u
let ctrl_ok = $cleared & (pw_armed gt half) & (pw_tripped lt half) & (pw_rearmed gt half) & (pw_last gt half)

print delay_50_ns delay_100_ns delay_400_ns delay_slope_ns
print out_50_ns out_100_ns out_400_ns out_slope_ns
print idd_ua idd_idle_ua ctrl_ok

* bias start-up, a second run to 100 us with coarse steps
save i(vramp_n)
tran 20n 100u
let ramp_ua = i(vramp_n)*1e6
meas tran ramp_final find ramp_ua at=100u
let ramp_error = abs(ramp_ua/ramp_final-1)
meas tran ramp_settled when ramp_error=0.01 cross=last
let bias_settle_us = ramp_settled*1e6
print bias_settle_us
.endc
.end
