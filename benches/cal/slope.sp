cal comparator delay at the 100 na and 400 na ramp slopes

vdd vdd 0 {vdd}
vth_source vth_source 0 {vth}
rvth vth_source vth 1k
cvth vth 0 10p
vcm_source vcm_source 0 {vcm}
rvcm vcm_source vcm 1k
cvcm vcm 0 10p

* frame clock through kit inverters, one frame a slope
vfclk fclk_source 0 pwl(0 0 0.2u 0 0.202u {vdd} 1.8u {vdd} 1.802u 0 2.0u 0 2.002u {vdd} 2.7u {vdd} 2.702u 0 2.9u 0)
xfclk1 fclk_bar fclk_source vdd 0 sg13g2_inv_1
xfclk2 fclk fclk_bar vdd 0 sg13g2_inv_2

* release 50 ns after each rise of fclk, low with fclk
vrelease release_source 0 pwl(0 0 0.25u 0 0.2501u {vdd} 1.8u {vdd} 1.8001u 0 2.05u 0 2.0501u {vdd} 2.7u {vdd} 2.7001u 0)
xrelease release release_source vdd 0 sg13g2_buf_1

* ramps of 0.1 and 0.4 v/us through the threshold, the slopes of 100 na and 400 na on 1 pf
vramp ramp 0 dc 0.6 pwl(0 0.6 0.4u 0.6 1.6u 0.72 1.7u 0.72 1.705u 0.6 2.2u 0.6 2.5u 0.72 2.6u 0.72 2.605u 0.6)
rramp ramp inp 1k

* device with its bias and next stages
iin iin 0 {iref}
xbias vdd 0 iin vbp vbn bias
xcomparator vdd 0 inp vth out vbn comparator
xctrl vdd 0 fclk out release pw rst ctrl
xpw_load pw_load pw vdd 0 sg13g2_buf_1
xrst_load vdd 0 vcm vcm rst release rst_boost reset_switch

.control
set num_threads=1
save v(inp) v(vth) v(out) v(pw) v(vdd) v(trip)

dc vramp 0.65 0.75 0.0005
let half = v(vdd)[0]/2
meas dc coarse when v(out)=half rise=1
let low = coarse-0.002
let high = coarse+0.002
dc vramp $&low $&high 5e-6
let half = v(vdd)[0]/2
meas dc trip when v(out)=half rise=1
let offset_mv = (trip-v(vth)[0])*1e3
print offset_mv

tran 0.5n 2.8u
meas tran supply_level find v(vdd) at=1u
let half = supply_level/2
meas tran cross100 when v(inp)=v(vth) rise=1
meas tran cross400 when v(inp)=v(vth) rise=2
meas tran fall100 when v(pw)=half fall=1
meas tran fall400 when v(pw)=half fall=2
let delay_100_ns = (fall100-cross100)*1e9
let delay_400_ns = (fall400-cross400)*1e9
print delay_100_ns
print delay_400_ns
.endc
.end
