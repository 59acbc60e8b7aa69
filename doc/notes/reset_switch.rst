Reset switch
============

The reset switch shorts the OTA output (a) to the input node (b) while rst is high, which holds out at vcm and clears Cf. It opens at the start of each integration and closes when the comparator trips. Both ends sit at 0.4 V when it opens, where only an NMOS conducts. The switch is an NMOS in two parts and a small PMOS in parallel, each with its own gate driver from rst. The cell also makes boost, which holds the OTA's boost capacitor in the compensation until the trailing devices have opened.

Design
------

The main NMOS (48/0.13) and the trailing NMOS (8/0.13) give 55 ohm together at slow_cold. The main NMOS opens within a nanosecond of rst falling, which ctrl gives at the rise of fclk. Its channel and overlap charge goes onto b, and the boosted OTA loop takes it back through the trailing NMOS, which still conducts with 130 ohm to 390 ohm. In that state the loop crosses at 1.86 MHz to 2.44 MHz with 66 to 72 degrees of phase margin, and six of its time constants are 392 ns to 513 ns (six_tau_ns, worst at slow_hot). The trailing NMOS opens at the rise of release, which the calibration logic gives 28 clk cycles (560 ns) after its synchronised rise of fclk, 600 ns after fclk on the benches. Only the trailing device's own charge, a seventh of the total, stays on b.

The trailing gate is a NAND2 of release and rst_bar, with release on the transistor next to the output, so the release edge alone opens the trailing devices while rst_bar is already high. rst rising closes every device within a nanosecond, whatever release does. The PMOS (11/0.13) opens after the trailing NMOS. Its gate driver is an inverter from the trailing gate, so the positive charge of its rising gate cancels the negative charge of the trailing NMOS. The net charge moves by about 0.5 fC per um of PMOS width. At 10 um the sharp release edge left -0.53, -0.39 and -0.77 fC at typ, slow_hot and fast_hot, and 11 um centres it (results below). The PMOS well is tied to a, which is never below b by more than the OTA offset. A well on vdd puts 0.92 V across the b-side junction at fast_hot and adds about 35 pA of leakage onto b.

boost is one more inverter from the PMOS gate, so it falls after the trailing gate has fallen and the OTA's boost capacitor leaves after the trailing devices have opened. It rises with the other gates when rst rises.

The release was first timed in the cell by a 0.15/4 PMOS pull-up into a 1.18 pF cap_cmim. That delay was 430 ns to 620 ns at three corners and 869 ns at slow_hot, where it put t0 at 1.154 us against 1 us, and it drifted 1.67 ns/C and 0.64 ns/mV at tt, most of t0's drift after calibration. Its slow ramp also sat in the first inverter's high-gain region for 70 ns to 100 ns, where ground bounce could make pw rise twice. Since pw now rises with release and integration starts at the same edge, t0 holds no release delay, and the count of clk cycles does not drift.

The cell carried wire load estimates of 5 fF on the main gate, 3 fF on the trailing and PMOS gates and 10 fF on a, on b and on boost. They were removed when the core was drawn, and the extracted core now gives the wiring (doc/notes/layout.rst).

Ports
-----

======= ========= ===============================================================================
port    direction function
======= ========= ===============================================================================
vdd     supply    1.14 V to 1.32 V
vss     supply    ground
a       inout     OTA output
b       inout     input node
rst     in        logic level from a kit standard cell, high closes every device
release in        logic level from the calibration logic, high opens the trailing devices while rst is low
boost   out       high while the trailing devices conduct, to the OTA's boost input
======= ========= ===============================================================================

Results
-------

The bench switch holds five copies of the cell. The first carries 10 uA with b at vcm and rst high, and ron_ohm is the voltage across it over the current. The second has rst low and release high, a at vth through 1 kohm and b at vcm, and leak_off_pa is the magnitude of the current that flows through b. The third is the release. The real OTA drives a and takes boost from the cell, and b carries 28 pF, the Cf array at code 16 to out and the comparator on out, with the bias cell fed by a 100 nA sink. rst comes from a kit inverter and falls at 1 us from the DC operating point, and release rises from a kit buffer 600 ns later. The fourth repeats the third with 500 nA drawn from b, and shows the ramp of out through the release. The fifth holds rst low and release low, the state between the two openings, and its loop gain comes from the closed loop in/vcm as in the ota_pm bench. boost_ugf_mhz is its crossover and six_tau_ns six time constants, 6/(2 pi f), which row release_settling holds under the 560 ns of the count.

The release charge follows from charge conservation on the input node. It is taken against the levels before rst falls, so it holds the charge of both openings. out and in settle within 1.5 us of release, and the leakage currents then ramp them slowly, so a line through 3.1 us and 4.6 us is extrapolated back to the release instant. q_inject_signed_fc is Cpd times the step of in plus Cf times the step of in minus the step of out, positive for positive charge onto b. Cf is read from a second Cf array at code 16 by its current at 1 MHz (cf_pf). q_inject_fc is the magnitude.

In the 500 nA copy a line is drawn through out 0.5 us and 0.65 us after the trailing release. ramp_slope_v_us is its slope, ramp_lag_ns the time after the trailing release at which it leaves the level of out just before release, and ramp_deviation_mv the largest distance of out from it between 0.3 us and 0.65 us after the trailing release. A ramp of 0.485 V/us (500 nA on the 1.03 pF that the 70-unit array had) behind a first-order lag of 0.21 us, the integrating loop at typ, gave 0.453 V/us, 169 ns and 8.6 mV for these three figures against 0.453 V/us, 146 ns and 7.6 mV measured on that array. Out steps by about 1 mV within 2 ns of the trailing release, as the switch and boost devices let go, and then follows the integrating loop without a further step or ringing, so the change from the boosted reset loop to the integrating loop is linear.

The figures below come from ``signoff sim signoff/biglum.toml switch --corner C`` at each corner, with the 11 um PMOS, and the signoff run of ``make test`` on a clean clone at commit 47764cc printed the same row figures. The switch bench simulates the leaf schematics (the ota, the reset switch and the Cf array without wire loads since the core was drawn), and the cf_pf figure is the 66-unit array.

==================== ======= ========= ======== ======== ===========================
figure               typ     slow_cold slow_hot fast_hot required
==================== ======= ========= ======== ======== ===========================
ron_ohm              29.7    54.5      48.3     19.1     at most 75 at slow_cold
q_inject_fc          0.031   0.184     0.073    0.201    at most 3
q_inject_signed_fc   -0.031  0.184     0.073    -0.201
leak_off_pa          2.67    0.45      17.3     38.8     part of the 300 pA budget
boost_ugf_mhz        2.39    2.37      1.86     2.44
boost_pm_deg         69.0    83.8      71.9     65.7
six_tau_ns           399     403       513      392      at most 560
release_ns           600     600       600      600      from the bench's sources
cf_pf                0.980   1.074     1.075    0.886
ramp_slope_v_us      0.468   0.434     0.412    0.507
ramp_lag_ns          169     162       182      177
ramp_deviation_mv    9.4     7.9       9.9      11.4
==================== ======= ========= ======== ======== ===========================

The drawn core has its own release-charge row on the extracted core alone (core_release_charge in signoff/core.toml).

``make crossings`` ran the switch bench on this cell at five crossings, fast_cold among them, and six_tau_ns stayed between 310 ns and 480 ns, the release charge within 0.61 fC and ron_ohm at most 54.5 (doc/notes/channel.rst). The crossings below ran on the earlier cell with the analog release delay.

The bench was then run once at the crossings, fast_hot at 1.14 V with ``--at vdd=1.14``, and the other two on copies of the generated deck with the passive corners exchanged. The release delay stayed above six time constants of the boosted loop in each case (393 ns, 320 ns and 470 ns from the crossings recorded with the OTA).

============================= ======== =========== =========== ================ =================
case                          ron_ohm  q_inject_fc leak_off_pa release_delay_ns ramp_deviation_mv
============================= ======== =========== =========== ================ =================
fast_hot at 1.14 V            30.5     0.786       27.3        514              9.7
slow_cold with bcs passives   54.5     0.043       0.39        509              7.1
fast_hot with wcs passives    19.2     0.891       34.2        524              8.1
============================= ======== =========== =========== ================ =================

A first-cut copy with both NMOS widths divided by 1.3 measured 40.1, 75.2 and 25.4 ohm and a release charge of 1.10, 1.01 and 1.50 fC. Its phase margin in reset is recorded with the OTA.

Design notes
------------

The attempts below ran on a scratch copy of the release with the OTA, 28 pF and a 1 pF cap_cmim as Cf, with ``ngspice -b`` at each corner. Their charges came from the integral of the current into b, which later proved to carry an error of up to about 1 fC (see the last note), so they are good to that level.

Half-size dummies on b, an NMOS 28/0.13 driven by the PMOS gate and a PMOS 28/0.13 driven by the NMOS gate, with a 56/0.13 NMOS and a 56/0.13 PMOS, gave 0.6, 1.5 and 1.8 fC at typ, slow_cold and fast_hot. The off leakage was 1.76 nA at fast_hot, 1.08 nA of it from the NMOS dummy, whose gate sits at vdd over b at 0.4 V for the whole integration. Every MOS device that holds a compensating channel during integration tunnels this way, so dummies were dropped.

A 56/0.13 NMOS with an 8/0.13 PMOS and no dummies put -33, -26 and -46 fC onto b. Slowing the NMOS gate fall to 12 ns changed this to -36, -30 and -44 fC, because the loop cannot take the charge back before the channel closes.

A 57 ns NMOS gate fall with a 34/0.13 PMOS, whose gate a skewed inverter raised after the NMOS had opened, gave -11, -13 and -0.5 fC. What remains is the NMOS overlap charge below threshold, which scales with 0.4 V plus the threshold, while the PMOS charge scales with vdd, so the two cannot track over the corners.

The split NMOS with the PMOS well on vdd leaked 69.6 pA at fast_hot in a scratch leakage deck, 37 pA of it from the PMOS junction on b. With the well on a it leaks 34.2 pA.

The integral of the current into b gave 1.18 fC at fast_hot with a 0.2 ns maximum step and 0.60 fC with 0.05 ns, while the node voltages agreed to the microvolt. The large charge that flows in and out during the main NMOS release is not integrated exactly under gear integration. The bench now takes the charge from the settled voltage steps.

The switch has three devices where one NMOS and one PMOS were planned. The ports and the function are unchanged.

With the boost capacitor in the reset loop and the first cut's release delay (112 ns at fast_hot against a boosted loop time constant of 64 ns), the main NMOS's charge would not be taken back before the trailing device opens. The delay capacitor was made four times larger (28 um square), which gives 430 ns at fast_hot. The release charge stays under 0.7 fC at the three corners, and t0 grows by the added delay (0.79 us at slow_cold).

Release at slow_hot
-------------------

At the fourth corner of the limits, slow_hot (ss, 1.14 V, 85 C, wcs passives), the starved 0.15/4 PMOS of the earlier cell charged the release capacitor slowest. In the clean-clone run at commit f971ea3 the switch bench read a release delay of 869 ns there, and the linearity bench on the extracted core read t0 = 1.154 us against 1 us. A release timed from a bias current was planned first, and was not built, because a delay from the 100 nA reference is nearly constant while the boosted loop is slowest at slow_hot, and because its slow ramp into a buffer could fire twice. The release now comes from the calibration logic as a count of clk cycles, and pw rises with it, so t0 no longer holds the delay (linearity, ``signoff sim signoff/biglum.toml linearity --corner slow_hot``: 0.258 us on the extracted core).
