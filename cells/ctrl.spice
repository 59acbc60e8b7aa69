.subckt ctrl vdd vss fclk trip release pw rst

* trip latch, held clear while fclk is low
xclear clear fclk vdd vss sg13g2_inv_1
xtripped tripped clear armed vdd vss sg13g2_nor2_1
xarmed armed trip tripped vdd vss sg13g2_nor2_1

* outputs
* rst falls with fclk, pw rises with release, and the trip ends both
xrst rst fclk armed vdd vss sg13g2_nand2_1
xpw pw release fclk armed vdd vss sg13g2_and3_1

* wire load estimate
cw_armed armed vss 2f
cw_tripped tripped vss 2f
.ends ctrl
