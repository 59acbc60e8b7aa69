biglum input node leakage in integration, every block terminal on the input node
* in is held at vcm as the ota holds it, out at vth where the switch sees the widest gap

vdd vdd 0 {vdd}
vcm_source vcm 0 {vcm}
vout_source out 0 {vth}
vlow low 0 0
vhigh high 0 {vdd}
iref vdd iref {iref}
riref iref 0 10g

vin_source in 0 {vcm}
vota in ota_inn 0
vswitch in switch_b 0
vcf in cf_top 0
vmirror in mirror_out 0

xbias vdd 0 ibias vbp vbn bias
xmirror vdd 0 iref mirror_out low low ibias mirror
xota vdd 0 vcm ota_inn ota_out vbp low ota
rota ota_out out 1k
xswitch vdd 0 out switch_b low high switch_boost reset_switch
xcf vdd 0 cf_top out high high high high high cf_array

.control
set num_threads=1
op
let leak_ota_pa = 1e12 * i(vota)
let leak_switch_pa = 1e12 * i(vswitch)
let leak_cf_pa = 1e12 * i(vcf)
let leak_mirror_pa = 1e12 * i(vmirror)
let leak_total_pa = abs(leak_ota_pa + leak_switch_pa + leak_cf_pa + leak_mirror_pa)
print leak_ota_pa leak_switch_pa leak_cf_pa leak_mirror_pa leak_total_pa
.endc
.end
