.subckt biglum vdd vss in vcm vth iref fclk release cal1 cal4 trim0 trim1 trim2 trim3 trim4 pw
xcore vdd vss in out vcm rst release vbp trim0 trim1 trim2 trim3 trim4 core
xcomparator vdd vss out vth trip vbn comparator
xctrl vdd vss fclk trip release pw rst ctrl
xmirror vdd vss iref in cal1 cal4 ibias mirror
xbias vdd vss ibias vbp vbn bias
* wire load estimate
cw_in in vss 30f
cw_out out vss 30f
cw_trip trip vss 5f
cw_rst rst vss 10f
cw_release release vss 10f
.ends biglum
