biglum linearity, 50 na to 500 na and the first current again, one frame each
.include $ROOT/cells/biglum.spice
.include $ROOT/benches/frame.inc

* currents 50 100 150 200 250 300 400 500 50 na, each set 5 us into the low phase
ipd pd_sense 0 pwl(0 50n 25u 50n 25.1u 100n 45u 100n 45.1u 150n 65u 150n 65.1u 200n 85u 200n 85.1u 250n
+ 105u 250n 105.1u 300n 125u 300n 125.1u 400n 145u 400n 145.1u 500n 165u 500n 165.1u 50n)
vcal1 cal1_source 0 0
vcal4 cal4_source 0 0
vtrim0 trim0_source 0 0
vtrim1 trim1_source 0 0
vtrim2 trim2_source 0 0
vtrim3 trim3_source 0 0
vtrim4 trim4_source 0 {vdd}

.control
set num_threads=1
save v(pw) v(xdut.trip) i(vpd)
tran 2n 180u 0 20n
wrdata pw.txt v(pw) v(xdut.trip) i(vpd)
.endc
.end
