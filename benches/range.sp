biglum inputs outside the range, each followed by a 250 na frame
.include $ROOT/cells/biglum.spice
.include $ROOT/benches/frame.inc

* currents 250 0 250 10n 250 2u 250 10u 250 na, each set 5 us into the low phase
ipd pd_sense 0 pwl(0 250n 25u 250n 25.1u 0 45u 0 45.1u 250n 65u 250n 65.1u 10n 85u 10n 85.1u 250n
+ 105u 250n 105.1u 2u 125u 2u 125.1u 250n 145u 250n 145.1u 10u 165u 10u 165.1u 250n)
vcal1 cal1_source 0 0
vcal4 cal4_source 0 0
vtrim0 trim0_source 0 0
vtrim1 trim1_source 0 0
vtrim2 trim2_source 0 0
vtrim3 trim3_source 0 0
vtrim4 trim4_source 0 {vdd}

.control
set num_threads=1
save v(pw) v(xdut.trip) v(xdut.out)
tran 2n 180u 0 20n
wrdata range.txt v(pw) v(xdut.trip) v(xdut.out)
.endc
.end
