.subckt ota vdd vss inp inn out vbp

* tail, 28 bias units
xtail tail vbp vdd vdd sg13_lv_pmos w=112u l=1u ng=28
* gm/id 10 at l 1, 140 ua

* input pair
xinput_minus minus_drain inn tail tail sg13_lv_pmos w=48u l=0.25u ng=6
xinput_plus plus_drain inp tail tail sg13_lv_pmos w=48u l=0.25u ng=6
* gm/id 15 at l 0.25, 70 ua a side
* The width is held to 48 um because gate tunnelling grows with it and inn may leak at most 0.1 na at fast_hot.

* pmos cascodes
xcascode_minus diode pmos_cascode minus_drain tail sg13_lv_pmos w=80u l=0.5u ng=8
xcascode_plus first pmos_cascode plus_drain tail sg13_lv_pmos w=80u l=0.5u ng=8
* gm/id 15 at l 0.5, 70 ua a side

* cascoded mirror load
xmirror_diode diode_low diode vss vss sg13_lv_nmos w=36u l=1u ng=4
xmirror_copy copy_low diode vss vss sg13_lv_nmos w=36u l=1u ng=4
* gm/id 15 at l 1, 70 ua a side
xcascode_diode diode cascode_first diode_low vss sg13_lv_nmos w=56u l=0.5u ng=4
xcascode_copy first cascode_first copy_low vss sg13_lv_nmos w=56u l=0.5u ng=4
* gm/id 20 at l 0.5, 1.25 ua/um as in the replica

* second stage
xdriver driver_low first vss vss sg13_lv_nmos w=60u l=0.25u ng=6
* gm/id 16 at l 0.25, 265 ua
xdriver_cascode out cascode_second driver_low vss sg13_lv_nmos w=208u l=0.5u ng=26
* gm/id 20 at l 0.5, 1.25 ua/um as in the replica
xload out vbp vdd vdd sg13_lv_pmos w=208u l=1u ng=52
* 52 bias units, 260 ua

* cascode bias, replica over a resistor
xbias_first cascode_first vbp vdd vdd sg13_lv_pmos w=4u l=1u
xreplica_first cascode_first cascode_first replica_first vss sg13_lv_nmos w=4u l=0.5u
xresistor_first replica_first vss vss rppd w=0.5u l=62u
* sets the mirror drains near 0.16 v
xbias_second cascode_second vbp vdd vdd sg13_lv_pmos w=4u l=1u
xreplica_second cascode_second cascode_second replica_second vss sg13_lv_nmos w=4u l=0.5u
xresistor_second replica_second pmos_cascode vss rppd w=0.5u l=56u
xresistor_tap pmos_cascode vss vss rppd w=0.5u l=24u
* sets the driver drain near 0.2 v, the tap at 0.06 v biases the pmos cascodes

* miller capacitor and zero resistor
xmiller0 zero out cap_cmim w=37.5u l=37.5u
xmiller1 zero out cap_cmim w=37.5u l=37.5u
xmiller2 zero out cap_cmim w=37.5u l=37.5u
xmiller3 zero out cap_cmim w=37.5u l=37.5u
* 8.4 pf sets 19 mhz with the input pair
xzero first zero vss rppd w=2u l=8u
* 1.07 kohm, puts the zero near the pole of the 29 pf load in reset

.ends ota
