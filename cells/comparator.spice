.subckt comparator vdd vss inp inn out vbn

* input pair
xinp first inp tail vss sg13_lv_nmos w=40u l=2u ng=8
xinn mirror inn tail vss sg13_lv_nmos w=40u l=2u ng=8
* gm/id 18 at l 2, 20 ua a side

* mirror load
xmirror mirror mirror vdd vdd sg13_lv_pmos w=5u l=0.5u ng=5
xload first mirror vdd vdd sg13_lv_pmos w=5u l=0.5u ng=5
* gm/id 8 at l 0.5, 20 ua a side

* tail
xtail tail vbn vss vss sg13_lv_nmos w=64u l=8u ng=8
* eight 8/8 units, 40 ua, 512 um2 for 0.18 %
* comparator_delay_slow_cold.csv, tail 40 ua rows at 0.1 and 0.4 v/us: 11.7 ns and 10.0 ns, a 1.7 ns slope term against 5 ns
* The 30 ua rows give 2.1 ns and the 20 ua rows 2.8 ns, so 40 ua keeps the slope term near a third of its bound at the slowest corner.

* second stage
xdrive out first vdd vdd sg13_lv_pmos w=8u l=0.5u ng=8
* eight mirror fingers, 32 ua
* The drive is 1.6 mirrors against 1.5 for the load current, which holds the static trip within 0.3 mv of inn across the corners.
xsink out vbn vss vss sg13_lv_nmos w=48u l=8u ng=6
* six 8/8 units, 30 ua, 384 um2 for 0.21 %, scaled with the tail in the delay tables

* wire load estimate
cw_first first vss 3f
cw_mirror mirror vss 3f
cw_tail tail vss 3f
cw_out out vss 5f
.ends comparator
