.subckt ota vdd vss inp inn out vbp boost

* bias line filter
xfilter vbp vbp_quiet vdd rhigh w=0.5u l=40u
xfilter_cap0 vbp_quiet vdd cap_cmim w=37.5u l=37.5u
xfilter_cap1 vbp_quiet vdd cap_cmim w=37.5u l=37.5u
* 130 kohm into 4.2 pf and the gates, a corner near 0.15 mhz that keeps the bias cell's noise out of the reset loop

* tail, 28 bias units
xtail tail vbp_quiet vdd vdd sg13_lv_pmos w=112u l=1u ng=28
* gm/id 10 at l 1, 140 ua

* input pair
xinput_minus minus_drain inn tail tail sg13_lv_pmos w=128u l=0.5u ng=16
xinput_plus plus_drain inp tail tail sg13_lv_pmos w=128u l=0.5u ng=16
* gm/id 18 at l 0.5, 70 ua a side
* Five times the first cut's gate area cuts the flicker noise, which the pair dominates, almost fourfold in
* power. The area stops at 128 um because the gate current of inn grows with it (191 pa at fast_hot).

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
xload out vbp_quiet vdd vdd sg13_lv_pmos w=208u l=1u ng=52
* 52 bias units, 260 ua

* cascode bias, replica over a resistor
xbias_first cascode_first vbp_quiet vdd vdd sg13_lv_pmos w=4u l=1u
xreplica_first cascode_first cascode_first replica_first vss sg13_lv_nmos w=4u l=0.5u
xresistor_first replica_first vss vss rppd w=0.5u l=62u
* sets the mirror drains near 0.16 v
xbias_second cascode_second vbp_quiet vdd vdd sg13_lv_pmos w=4u l=1u
xreplica_second cascode_second cascode_second replica_second vss sg13_lv_nmos w=4u l=0.5u
xresistor_second replica_second pmos_cascode vss rppd w=0.5u l=56u
xresistor_tap pmos_cascode vss vss rppd w=0.5u l=24u
* sets the driver drain near 0.2 v, the tap at 0.06 v biases the pmos cascodes

* miller capacitor and zero resistor
xmiller0 zero out cap_cmim w=37.5u l=37.5u
xmiller1 zero out cap_cmim w=37.5u l=37.5u
xmiller2 zero out cap_cmim w=37.5u l=37.5u
xmiller3 zero out cap_cmim w=37.5u l=37.5u
* 8.4 pf sets 22 mhz with the input pair
xzero first zero vss rppd w=2u l=8u
* 1.07 kohm, puts the zero near the pole of the 29 pf load in reset

* boost capacitor, across the compensation while boost is high
xboost_on first boost boost_plate vss sg13_lv_nmos w=12u l=0.13u ng=2
* about 1/gm2 on at typ, which keeps the boosted loop gain under 0.3 at 10 mhz at every corner
xboost_off boost_plate boost_bar out vss sg13_lv_nmos w=2u l=0.13u
* Off, both plates sit on out, so the boost plate never floats and carries no charge into the next reset.
xboost_invert_n boost_bar boost vss vss sg13_lv_nmos w=1u l=0.13u
xboost_invert_p boost_bar boost vdd vdd sg13_lv_pmos w=2u l=0.13u
* minimum inverter, it drives one 2 um gate
xboost0 boost_plate out cap_cmim w=37.5u l=37.5u
xboost1 boost_plate out cap_cmim w=37.5u l=37.5u
xboost2 boost_plate out cap_cmim w=37.5u l=37.5u
xboost3 boost_plate out cap_cmim w=37.5u l=37.5u
xboost4 boost_plate out cap_cmim w=37.5u l=37.5u
xboost5 boost_plate out cap_cmim w=37.5u l=37.5u
xboost6 boost_plate out cap_cmim w=37.5u l=37.5u
xboost7 boost_plate out cap_cmim w=37.5u l=37.5u
xboost8 boost_plate out cap_cmim w=37.5u l=37.5u
xboost9 boost_plate out cap_cmim w=37.5u l=37.5u
xboost10 boost_plate out cap_cmim w=37.5u l=37.5u
xboost11 boost_plate out cap_cmim w=37.5u l=37.5u
xboost12 boost_plate out cap_cmim w=37.5u l=37.5u
xboost13 boost_plate out cap_cmim w=37.5u l=37.5u
xboost14 boost_plate out cap_cmim w=37.5u l=37.5u
xboost15 boost_plate out cap_cmim w=37.5u l=37.5u
xboost16 boost_plate out cap_cmim w=37.5u l=37.5u
xboost17 boost_plate out cap_cmim w=37.5u l=37.5u
xboost18 boost_plate out cap_cmim w=37.5u l=37.5u
xboost19 boost_plate out cap_cmim w=37.5u l=37.5u
xboost20 boost_plate out cap_cmim w=37.5u l=37.5u
xboost21 boost_plate out cap_cmim w=37.5u l=37.5u
xboost22 boost_plate out cap_cmim w=37.5u l=37.5u
xboost23 boost_plate out cap_cmim w=37.5u l=37.5u
xboost24 boost_plate out cap_cmim w=37.5u l=37.5u
xboost25 boost_plate out cap_cmim w=37.5u l=37.5u
xboost26 boost_plate out cap_cmim w=37.5u l=37.5u
xboost27 boost_plate out cap_cmim w=37.5u l=37.5u
xboost28 boost_plate out cap_cmim w=37.5u l=37.5u
xboost29 boost_plate out cap_cmim w=37.5u l=37.5u
xboost30 boost_plate out cap_cmim w=37.5u l=37.5u
xboost31 boost_plate out cap_cmim w=37.5u l=37.5u
* 67 pf, eight miller capacitors, puts the reset loop near 2.5 mhz

* cascode gate decoupling
xquiet_second cascode_second vss cap_cmim w=37.5u l=37.5u
* 2.1 pf, shunts the bias unit noise off the driver cascode gate

.ends ota
