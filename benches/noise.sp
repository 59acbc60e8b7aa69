biglum noise at the decision, an estimate from .noise

* ngspice has no periodic noise analysis, so the estimate comes from two .noise runs around fixed operating
* points, one with the switch closed and one in integration. biglum.noise weights and integrates the spectra.

* supplies and vcm, whose 1 kohm source resistor stays noisy because its noise enters as the ota input noise
vdd vdd 0 {vdd}
vcm_source vcm_source 0 {vcm}
rvcm vcm_source vcm 1k
cvcm vcm 0 10p
vlow low 0 0
vhigh high 0 {vdd}

* bias from the reference through the real mirror and bias cells
iref vdd iref {iref}
riref iref 0 10g
xmirror vdd 0 iref in_integrate low low ibias mirror
xbias vdd 0 ibias vbp vbn bias

* integrating copy, switch open, trim code 16
* The 1 th inductor closes the loop at dc only (open above 0.2 hz) and has no noise. A 1 gohm resistor in its
* place left a second operating point with out at the rail.
xintegrate vdd 0 in_integrate out_integrate vcm low high vbp low low low low high core
cpd_integrate in_integrate 0 {cpd}
lhold out_integrate in_integrate 1t
ipd in_integrate 0 dc 0 ac 1
xload_integrate vdd 0 out_integrate vcm trip_integrate vbn comparator

* reset copy, switch closed, the photodiode node that release freezes
xreset vdd 0 in_reset out_reset vcm high low vbp low low low low high core
cpd_reset in_reset 0 {cpd}
ireset in_reset 0 dc 0 ac 1
xload_reset vdd 0 out_reset vcm trip_reset vbn comparator

.control
set num_threads=1
set wr_singlescale
save all

* both copies must hold out at vcm
op
wrdata operating.txt v(out_integrate) v(in_integrate) v(out_reset) v(in_reset) v(vcm)

* ramp spectrum at out in integration
noise v(out_integrate) ipd dec 20 10 1g
setplot previous
wrdata ramp.txt onoise_spectrum

* frozen spectrum on the photodiode in reset
noise v(in_reset) ireset dec 20 10 1g
setplot previous
wrdata reset.txt onoise_spectrum

* integrating loop bandwidth, from vcm to out
alter ipd acmag=0
alter ireset acmag=0
alter vcm_source acmag=1
save v(out_integrate)
ac dec 20 1k 1g
let noise_gain = mag(v(out_integrate))
wrdata loop.txt noise_gain
.endc
.end
