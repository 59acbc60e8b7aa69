.subckt bias vdd vss iin vbp vbn

* current sigma budget, kit coefficients at gm/id 10
* reference stack 0.27 %, copy 0.15 %, nmos unit 0.52 %, sink 0.18 %, pmos diode 0.41 %
* ota tail 0.22 % and load 0.16 % on top, 0.77 % in all
* comparator tail 0.18 % and sink 0.21 % on top, 0.63 % in all

* reference, four segments in series
* 64 um2 at an effective 2/32 puts gm/id near 10 at 100 na, 0.27 %
* A single device longer than 10 um is outside the mismatch model, hence the segments.
xreference1 iin iin reference1 vdd sg13_lv_pmos w=2u l=8u
xreference2 reference1 iin reference2 vdd sg13_lv_pmos w=2u l=8u
xreference3 reference2 iin reference3 vdd sg13_lv_pmos w=2u l=8u
xreference4 reference3 iin vdd vdd sg13_lv_pmos w=2u l=8u

* 1:50 copy, 5 ua
xcopy cascode iin vdd vdd sg13_lv_pmos w=25.3u l=8u ng=12
* one segment at fifty times the stack's 2/32, 200 um2 for 0.15 %
* A copy stacked like the reference would put 3200 um2 of gate on iin, whose tunnelling took 4 % of the 100 na at typ and 9.5 % at fast_hot.
* The fingers stay near the reference's 2 um, because 5 um fingers read 7 % low. 25.3 um gives 4.97 ua to 4.98 ua over the corners.

* nmos unit under its replica cascode
xcascode_top cascode cascode vbn vss sg13_lv_nmos w=10u l=1u ng=2
* gm/id 22 at l 1, 5 ua
xnunit vbn vbn vss vss sg13_lv_nmos w=8u l=8u ng=1
* the comparator's unit, gm/id 10.6 at l 8 and 5 ua, 64 um2 for 0.52 %

* pmos diode of eight units, sunk by eight nmos units
xpunit vbp vbp vdd vdd sg13_lv_pmos w=32u l=1u ng=8
* eight of the ota's 4/1 units at 40 ua, 32 um2 for 0.41 %
* The ota draws its sources from 4/1 fingers, so the diode keeps that finger and grows in count.
xcascode_sink vbp cascode replica vss sg13_lv_nmos w=80u l=1u ng=16
xsink replica quiet vss vss sg13_lv_nmos w=64u l=8u ng=8
xfilter vbn quiet vss rhigh w=0.5u l=150u
* 486 kohm with the sink's 3.6 pf of gate, a 1.7 us low-pass
* The comparator's 8/8 sink kicks vbn by 18 mv when it trips. Passed on to vbp, the kick moved the ota's currents just before the trip and read Q 1.3 % low.
* The second cascode repeats the first at eight times the width, so the sink sees the drain voltage of the nmos unit. A bare sink would change 0.3 per volt with vbp and read up to 15 % high at fast_hot.

* wire load estimate
cw_iin iin vss 10f
cw_vbp vbp vss 30f
cw_vbn vbn vss 30f
cw_cascode cascode vss 5f
.ends bias
