Pulse control
=============

ctrl turns the frame clock, the release from the calibration logic and the comparator output into the pulse pw and the reset rst. rst falls with fclk and opens the main switch device, pw rises with release, when the reset switch's trailing devices open and integration starts, and the trip ends pw and raises rst, so the reset switch closes as soon as the comparator trips. A trip latch holds the pulse ended until fclk falls, which clears it for the next frame. The cell uses kit standard cells only.

Design
------

The latch is a pair of cross-coupled NOR2 gates. One NOR takes trip and gives armed, which is high while the frame has not tripped. The other takes the inverted clock (clear) and gives tripped. While fclk is low, clear holds tripped low, so armed follows trip and the latch stores nothing. When trip rises during a frame, armed falls and tripped rises, which holds armed low after trip falls again. rst is fclk NAND armed, and pw is release AND fclk AND armed.

The path from trip to pw is one NOR2 and one AND3, because armed falls with trip before the latch has closed. A trip that arrives while fclk is low ends no pulse, and a trip that is still high when fclk rises gives no pulse in that frame.

At the DC operating point with fclk low, tripped is low and armed is the inverse of trip, so the latch has a single state and rst is high. Benches therefore start from the operating point with fclk low.

========= =================== ==============================
instance  cell                function
========= =================== ==============================
xclear    sg13g2_inv_1        clear = not fclk
xarmed    sg13g2_nor2_1       armed = not (trip or tripped)
xtripped  sg13g2_nor2_1       tripped = not (clear or armed)
xrst      sg13g2_nand2_1      rst = not (fclk and armed)
xpw       sg13g2_and3_1       pw = release and fclk and armed
========= =================== ==============================

The schematic carries wire load estimates of 2 fF on armed and on tripped.

Ports
-----

======= ========= ==============================================================
port    direction function
======= ========= ==============================================================
vdd     supply    1.14 V to 1.32 V
vss     supply    ground
fclk    in        frame clock, high for integration
trip    in        comparator output, high when the integrator output passes vth
release in        from the calibration logic, 28 clk cycles after its synchronised rise of fclk
pw      out       pulse, release and fclk and not tripped
rst     out       reset switch, not (fclk and not tripped)
======= ========= ==============================================================

Results
-------

The comparator bench checks the sequence with the real comparator on trip, a kit buffer on pw and the reset switch on rst. fclk passes two kit inverters. At the operating point rst must be high, pw low and tripped low. release rises from a kit buffer 50 ns after each rise of fclk and falls with it, because the bench's ramps follow fclk by less than the logic's count. In the transient, pw must be high after the first release (read at 0.3 us), low after the first trip (2.85 us), and high again after fclk has fallen and risen with trip low (3.3 us and 6.05 us). ctrl_ok is 1 when all of these hold.

========== ===== ========= ======== ========
figure     typ   slow_cold slow_hot fast_hot
========== ===== ========= ======== ========
ctrl_ok    1     1         1        1
========== ===== ========= ======== ========

The figures come from the signoff run of ``make test`` on a clean clone at commit 47764cc, with the release input.

ctrl_ok was also 1 in all 30 mismatch samples at typical, at fast_hot with vdd at 1.14 V, at slow_cold with vdd at 1.32 V, and at typ at -20 C and 85 C. The delay from out rising through vdd/2 to pw falling through vdd/2 is the difference of delay_50_ns and out_50_ns in the comparator note, 1.2 ns at typ, 2.4 ns at slow_cold and 0.35 ns at fast_hot. It includes the part of the comparator's own swing between ctrl's switching level and vdd/2.
