biglum channel at 250 na, trim code 16, three frames
.include $ROOT/cells/biglum.spice
.include $ROOT/benches/frame.inc

ipd pd_sense 0 250n
vcal1 cal1_source 0 0
vcal4 cal4_source 0 0
vtrim0 trim0_source 0 0
vtrim1 trim1_source 0 0
vtrim2 trim2_source 0 0
vtrim3 trim3_source 0 0
vtrim4 trim4_source 0 {vdd}

.control
set num_threads=1
save v(pw) v(xdut.out) v(vdd) i(vdd)
tran 2n 60u 0 20n
let half = v(vdd)[0] / 2
meas tran pw_s trig v(pw) val=$&half rise=3 targ v(pw) val=$&half fall=3
meas tran idd_a avg i(vdd) from=40u to=60u
let pw_us = pw_s * 1e6
let power_uw = -idd_a * v(vdd)[0] * 1e6
print pw_us power_uw
wrdata channel.txt v(pw) v(xdut.out)
.endc
.end
