* supplies and references
vdd vdd 0 {vdd}
vbench vbench 0 {vdd}
vcm_source vcm_source 0 {vcm}
rvcm vcm_source vcm 1k
cvcm vcm 0 10p
vth_source vth_source 0 {vth}
rvth vth_source vth 1k
cvth vth 0 10p

* reference, a cascoded source of about 10 gohm
iref vbench iref {iref}
riref iref 0 10g

* frame clock through kit inverters, low for the first half frame
vfclk fclk_source 0 pulse(0 {vdd} {0.5/f_frame} 2n 2n {0.5/f_frame-2n} {1/f_frame})
xfclk1 fclk_bar fclk_source vbench 0 sg13g2_inv_1
xfclk2 fclk fclk_bar vbench 0 sg13g2_inv_2

* release as the calibration logic gives it, 30 clk periods after the rise of fclk (two synchroniser
* flops and a count of 28) until 3 periods after its fall, with the 0.1 ns edges of its output flop
vrelease release_source 0 pulse(0 {vdd} {0.5/f_frame+30/f_count} 0.1n 0.1n {0.5/f_frame-27/f_count} {1/f_frame})
xrelease release release_source vbench 0 sg13g2_buf_1

* photodiode, 28 pF with a 1 gohm shunt to the bias
cpd in 0 {cpd}
rpd in vcm_source 1g
vpd in pd_sense 0

* logic inputs through kit buffers
xcal1 cal1 cal1_source vbench 0 sg13g2_buf_1
xcal4 cal4 cal4_source vbench 0 sg13g2_buf_1
xtrim0 trim0 trim0_source vbench 0 sg13g2_buf_1
xtrim1 trim1 trim1_source vbench 0 sg13g2_buf_1
xtrim2 trim2 trim2_source vbench 0 sg13g2_buf_1
xtrim3 trim3 trim3_source vbench 0 sg13g2_buf_1
xtrim4 trim4 trim4_source vbench 0 sg13g2_buf_1

xdut vdd 0 in vcm vth iref fclk release cal1 cal4 trim0 trim1 trim2 trim3 trim4 pw biglum
xload pw_load pw vbench 0 sg13g2_buf_1
