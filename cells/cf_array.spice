.subckt cf_array vdd vss top bot trim0 trim1 trim2 trim3 trim4

* eight matched units
.subckt cf_eight plus minus
x1 plus minus cap_cmim w=2.77u l=2.77u
x2 plus minus cap_cmim w=2.77u l=2.77u
x3 plus minus cap_cmim w=2.77u l=2.77u
x4 plus minus cap_cmim w=2.77u l=2.77u
x5 plus minus cap_cmim w=2.77u l=2.77u
x6 plus minus cap_cmim w=2.77u l=2.77u
x7 plus minus cap_cmim w=2.77u l=2.77u
x8 plus minus cap_cmim w=2.77u l=2.77u
.ends cf_eight

* fixed part, 68 units
* 68 units hold code 31 above 315 fc at bcs without the wiring across cf that only the drawn core has,
* and code 0 under 285 fc at wcs with its 28 ff.
xfixed1 top bot cf_eight
xfixed2 top bot cf_eight
xfixed3 top bot cf_eight
xfixed4 top bot cf_eight
xfixed5 top bot cf_eight
xfixed6 top bot cf_eight
xfixed7 top bot cf_eight
xfixed8 top bot cf_eight
xfixed65 top bot cap_cmim w=2.77u l=2.77u
xfixed66 top bot cap_cmim w=2.77u l=2.77u
xfixed67 top bot cap_cmim w=2.77u l=2.77u
xfixed68 top bot cap_cmim w=2.77u l=2.77u

* trim sections
xsection0 top bottom0 cap_cmim w=2.77u l=2.77u
xsection1a top bottom1 cap_cmim w=2.77u l=2.77u
xsection1b top bottom1 cap_cmim w=2.77u l=2.77u
xsection2a top bottom2 cap_cmim w=2.77u l=2.77u
xsection2b top bottom2 cap_cmim w=2.77u l=2.77u
xsection2c top bottom2 cap_cmim w=2.77u l=2.77u
xsection2d top bottom2 cap_cmim w=2.77u l=2.77u
xsection3 top bottom3 cf_eight
xsection4a top bottom4 cf_eight
xsection4b top bottom4 cf_eight

* bit drivers
xtrim0_invert trim0_off trim0 vdd vss sg13g2_inv_1
xtrim0_buffer trim0_on trim0_off vdd vss sg13g2_inv_1
xtrim1_invert trim1_off trim1 vdd vss sg13g2_inv_1
xtrim1_buffer trim1_on trim1_off vdd vss sg13g2_inv_1
xtrim2_invert trim2_off trim2 vdd vss sg13g2_inv_1
xtrim2_buffer trim2_on trim2_off vdd vss sg13g2_inv_1
xtrim3_invert trim3_off trim3 vdd vss sg13g2_inv_1
xtrim3_buffer trim3_on trim3_off vdd vss sg13g2_inv_1
xtrim4_invert trim4_off trim4 vdd vss sg13g2_inv_1
xtrim4_buffer trim4_on trim4_off vdd vss sg13g2_inv_1

* bottom plate switches, transmission gate to bot when set, nmos to vss when clear
* 4.6 kohm at most from 0.4 v to 0.75 v at slow_cold, 0.9 ns with the 16-unit section
* The pmos half conducts near 0.75 v, where the nmos has only 0.39 v of drive at slow_cold.
xpass0_n bot trim0_on bottom0 vss sg13_lv_nmos w=1u l=0.13u
xpass0_p bot trim0_off bottom0 vdd sg13_lv_pmos w=2u l=0.13u
xground0 bottom0 trim0_off vss vss sg13_lv_nmos w=1u l=0.13u
xpass1_n bot trim1_on bottom1 vss sg13_lv_nmos w=1u l=0.13u
xpass1_p bot trim1_off bottom1 vdd sg13_lv_pmos w=2u l=0.13u
xground1 bottom1 trim1_off vss vss sg13_lv_nmos w=1u l=0.13u
xpass2_n bot trim2_on bottom2 vss sg13_lv_nmos w=1u l=0.13u
xpass2_p bot trim2_off bottom2 vdd sg13_lv_pmos w=2u l=0.13u
xground2 bottom2 trim2_off vss vss sg13_lv_nmos w=1u l=0.13u
xpass3_n bot trim3_on bottom3 vss sg13_lv_nmos w=1u l=0.13u
xpass3_p bot trim3_off bottom3 vdd sg13_lv_pmos w=2u l=0.13u
xground3 bottom3 trim3_off vss vss sg13_lv_nmos w=1u l=0.13u
xpass4_n bot trim4_on bottom4 vss sg13_lv_nmos w=1u l=0.13u
xpass4_p bot trim4_off bottom4 vdd sg13_lv_pmos w=2u l=0.13u
xground4 bottom4 trim4_off vss vss sg13_lv_nmos w=1u l=0.13u

.ends cf_array
