biglum start-up from a supply ramp, channel held in reset
.include $ROOT/cells/biglum.spice

* supply and reference ramp together over 10 us, as a bandgap reference would follow the supply
vdd vdd 0 pwl(0 0 10u {vdd})
vbench vbench 0 pwl(0 0 10u {vdd})
vcm_source vcm_source 0 pwl(0 0 10u {vcm})
rvcm vcm_source vcm 1k
cvcm vcm 0 10p
vth_source vth_source 0 pwl(0 0 10u {vth})
rvth vth_source vth 1k
cvth vth 0 10p
iref vbench iref pwl(0 0 10u {iref})
riref iref 0 10g

cpd in 0 {cpd}
rpd in vcm_source 1g
xdut vdd 0 in vcm vth iref 0 0 0 0 0 0 0 0 0 pw biglum
xload pw_load pw vbench 0 sg13g2_buf_1

.control
set num_threads=1
save v(xdut.vbp) v(xdut.vbn) v(iref) v(in)
tran 100n 3m 0 2u uic
wrdata startup.txt v(iref) v(xdut.vbp) v(xdut.vbn) v(in)
.endc
.end
