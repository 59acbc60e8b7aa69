.subckt reset_switch vdd vss a b rst release boost

* main nmos driver
xinvert_n rst_bar rst vss vss sg13_lv_nmos w=1u l=0.13u
xinvert_p rst_bar rst vdd vdd sg13_lv_pmos w=2u l=0.13u
xmain_drive_n gate_main rst_bar vss vss sg13_lv_nmos w=2u l=0.13u
xmain_drive_p gate_main rst_bar vdd vdd sg13_lv_pmos w=4u l=0.13u

* trailing gate, low once release is high with rst low
* release sits at the top of the stack, so its edge alone opens the trailing devices
xtrail_drive_n gate_trail release trail_stack vss sg13_lv_nmos w=2u l=0.13u
xtrail_stack_n trail_stack rst_bar vss vss sg13_lv_nmos w=2u l=0.13u
xtrail_drive_p gate_trail release vdd vdd sg13_lv_pmos w=2u l=0.13u
xtrail_close_p gate_trail rst_bar vdd vdd sg13_lv_pmos w=2u l=0.13u
xpmos_drive_n gate_pmos gate_trail vss vss sg13_lv_nmos w=1u l=0.13u
xpmos_drive_p gate_pmos gate_trail vdd vdd sg13_lv_pmos w=2u l=0.13u

* boost, falls one inverter after the trailing gate
xboost_drive_n boost gate_pmos vss vss sg13_lv_nmos w=1u l=0.13u
xboost_drive_p boost gate_pmos vdd vdd sg13_lv_pmos w=2u l=0.13u
* as the other drivers, it drives the 12 um boost switch and an inverter

* switch
xmain a gate_main b vss sg13_lv_nmos w=48u l=0.13u ng=8
xtrail a gate_trail b vss sg13_lv_nmos w=8u l=0.13u ng=2
* 55 ohm together at slow_cold with both ends at 0.4 v
* The main nmos opens first and the loop takes its charge back through the trailing nmos, so only the trailing device injects onto b.
xpmos a gate_pmos b a sg13_lv_pmos w=11u l=0.13u ng=2
* sized on the switch bench so its gate edge cancels the trailing nmos injection at the sharp release edge
* The well sits on a and not on vdd, which removes 35 pa of junction leakage from b at fast_hot.

.ends reset_switch
