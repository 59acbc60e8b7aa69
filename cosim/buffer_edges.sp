biglum steering, trim and release edges from the kit buffers, for the bridges of the power-up run
.include $ROOT/cells/biglum.spice
.include $ROOT/benches/frame.inc

ipd pd_sense 0 0

* every pin moves both ways in the low phases at 25 us, 45 us and 65 us, with 0.1 ns edges into the buffers
vcal1 cal1_source 0 pwl(0 {vdd} 25u {vdd} 25.0001u 0 45u 0 45.0001u {vdd})
vcal4 cal4_source 0 pwl(0 0 25u 0 25.0001u {vdd} 45u {vdd} 45.0001u 0)
vtrim0 trim0_source 0 pwl(0 0 45u 0 45.0001u {vdd} 65u {vdd} 65.0001u 0)
vtrim1 trim1_source 0 0
vtrim2 trim2_source 0 0
vtrim3 trim3_source 0 0
vtrim4 trim4_source 0 pwl(0 {vdd} 45u {vdd} 45.0001u 0 65u 0 65.0001u {vdd})
.csparam supply={vdd}

.control
set num_threads=1
save v(cal1) v(cal4) v(trim0) v(trim4) v(release)
tran 1p 66u 24u 20n
let low = 0.1 * supply
let high = 0.9 * supply
meas tran cal1_fall trig v(cal1) val=$&high fall=1 targ v(cal1) val=$&low fall=1
meas tran cal1_rise trig v(cal1) val=$&low rise=1 targ v(cal1) val=$&high rise=1
meas tran cal4_rise trig v(cal4) val=$&low rise=1 targ v(cal4) val=$&high rise=1
meas tran cal4_fall trig v(cal4) val=$&high fall=1 targ v(cal4) val=$&low fall=1
meas tran trim0_rise trig v(trim0) val=$&low rise=1 targ v(trim0) val=$&high rise=1
meas tran trim0_fall trig v(trim0) val=$&high fall=1 targ v(trim0) val=$&low fall=1
meas tran trim4_fall trig v(trim4) val=$&high fall=1 targ v(trim4) val=$&low fall=1
meas tran trim4_rise trig v(trim4) val=$&low rise=1 targ v(trim4) val=$&high rise=1
meas tran release_rise trig v(release) val=$&low rise=1 targ v(release) val=$&high rise=1
meas tran release_fall trig v(release) val=$&high fall=1 targ v(release) val=$&low fall=1
let rise_ps = 1e12 * max(max(cal1_rise, cal4_rise), max(trim0_rise, trim4_rise))
let fall_ps = 1e12 * max(max(cal1_fall, cal4_fall), max(trim0_fall, trim4_fall))
let release_rise_ps = 1e12 * release_rise
let release_fall_ps = 1e12 * release_fall
print rise_ps
print fall_ps
print release_rise_ps
print release_fall_ps
.endc
.end
