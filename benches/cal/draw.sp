cal mismatch draw, the mirror ratios and the offsets that move Q

vbench vbench 0 {vdd}
vdd vdd 0 {vdd}
vlow low 0 0
vhigh high 0 {vdd}

* reference, 100 na with 10 gohm
iref vbench iref_source {iref}
riref iref_source 0 10g
vref_sense iref_source iref 0

* mirror output held at vcm, 1x steered in, then 4x as well
vout out 0 {vcm}
ven1 en1_source 0 {vdd}
vstep step 0 0
ben4 en4_source 0 v={vdd}*v(step)
xen1 en1 en1_source vbench 0 sg13g2_buf_1
xen4 en4 en4_source vbench 0 sg13g2_buf_1
xmirror vdd 0 iref out en1 en4 ibias mirror
xbias vdd 0 ibias vbp vbn bias

* ota offset, the core held in reset on the photodiode
vcm_source vcm 0 {vcm}
xreset vdd 0 in_reset out_reset vcm high low vbp low low low low high core
cpd_reset in_reset 0 {cpd}

* comparator offset in unity feedback, where out sits at vth less the trip offset
vth_source vth 0 {vth}
xcomparator vdd 0 vth trip trip vbn comparator
xctrl vdd 0 low trip low pw rst ctrl

.control
set num_threads=1
save i(vout) i(vref_sense) v(in_reset) v(vcm) v(trip) v(vth)
dc vstep 0 1 1
let current = -i(vout)
let reference = i(vref_sense)
let ratio_1x = current[0]/reference[0]
let ratio_4x = (current[1]-current[0])/reference[1]/4
let offset = v(in_reset) - v(vcm)
let ota_offset_mv = 1e3*offset[0]
let trip_shift = v(vth) - v(trip)
let comparator_offset_mv = 1e3*trip_shift[0]
print ratio_1x
print ratio_4x
print ota_offset_mv
print comparator_offset_mv
.endc
.end
