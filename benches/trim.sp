biglum trim range, pulse pairs at codes 0, 16 and 31 steered from the mirror
.include $ROOT/cells/biglum.spice
.include $ROOT/benches/frame.inc

* dark photodiode, the mirror alone draws from the input
ipd pd_sense 0 0

* frames 1 to 6: cal1, cal4 at code 0, then 16, then 31; steering and code move at 5 us into each low phase
* The edges take 0.1 ns, as from the calibration logic's flops. A 10 ns ramp held the kit buffers at their
* threshold for a whole time step, and mismatch draws stopped there with timestep too small.
vcal1 cal1_source 0 pwl(0 {vdd} 25u {vdd} 25.0001u 0 45u 0 45.0001u {vdd} 65u {vdd} 65.0001u 0 85u 0 85.0001u {vdd} 105u {vdd} 105.0001u 0)
vcal4 cal4_source 0 pwl(0 0 25u 0 25.0001u {vdd} 45u {vdd} 45.0001u 0 65u 0 65.0001u {vdd} 85u {vdd} 85.0001u 0 105u 0 105.0001u {vdd})
vtrim0 trim0_source 0 pwl(0 0 85u 0 85.0001u {vdd})
vtrim1 trim1_source 0 pwl(0 0 85u 0 85.0001u {vdd})
vtrim2 trim2_source 0 pwl(0 0 85u 0 85.0001u {vdd})
vtrim3 trim3_source 0 pwl(0 0 85u 0 85.0001u {vdd})
vtrim4 trim4_source 0 pwl(0 0 45u 0 45.0001u {vdd})

* the run ends 2.4 us after the last release, once the last 400 nA pulse has tripped
.control
set num_threads=1
save v(pw) v(xdut.trip)
tran 2n 113u 0 100n
wrdata pw.txt v(pw) v(xdut.trip)
.endc
.end
