biglum trim code 0 under mismatch, one pulse pair steered from the mirror
.include $ROOT/cells/biglum.spice
.include $ROOT/benches/frame.inc

* dark photodiode, the mirror alone draws from the input
ipd pd_sense 0 0

* cal1 in frame 1, cal4 in frame 2, moved 5 us into the low half with 0.1 ns edges as in trim.sp
vcal1 cal1_source 0 pwl(0 {vdd} 25u {vdd} 25.0001u 0)
vcal4 cal4_source 0 pwl(0 0 25u 0 25.0001u {vdd})
vtrim0 trim0_source 0 0
vtrim1 trim1_source 0 0
vtrim2 trim2_source 0 0
vtrim3 trim3_source 0 0
vtrim4 trim4_source 0 0

* The run ends 2.4 us after the second release, once the 400 nA pulse has tripped. A pulse that is
* still high at the end fails the post.
.control
set num_threads=1
save v(pw) v(xdut.trip)
tran 2n 33u 0 100n
wrdata pw.txt v(pw) v(xdut.trip)
.endc
.end
