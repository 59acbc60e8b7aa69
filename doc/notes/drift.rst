Drift of t0 after calibration
=============================

Calibration stores t0_count once, at power-up, and a system reads the current back as 300 fC / (PW - t0) from then on. t0 must therefore stay where calibration found it while the temperature and the supply move. At 500 nA, Q/I is only 600 ns, so each ns of t0 is 0.17 % of the current read back.

With the release timed by the logic and pw raised at the release, t0 holds the OTA's lag (29/(2 pi GBW)) and the comparator's delay. The release delay, which was the largest and most drifting part of t0 with the analog release, is no longer in it.

Bench
-----

The drift bench is a command (``python3 -m biglum.drift``, biglum/drift.py) with the cells of the cal bench. At each corner it simulates one 100 nA and one 400 nA pulse at trim code 16, steered from the mirror as calibration does, at three points:

- the corner itself, with $SIGNOFF_HEADER as signoff wrote it,
- the corner's temperature moved 10 C nearer 27 C,
- the corner's supply moved 30 mV nearer 1.2 V.

Each point is a copy of the header in which only the ``.temp`` line or only the ``.param vdd=`` line is changed, so all three points use the corner's models and the same $SIGNOFF_NETLIST. At 27 C the temperature point is 10 C hotter, and at 1.2 V the supply point is 30 mV lower, because the OTA's lag grows that way.

========= ============= ================= ============
corner    corner point  temperature point supply point
========= ============= ================= ============
typ       27 C, 1.2 V   37 C              1.17 V
slow_cold -20 C, 1.14 V -10 C             1.17 V
slow_hot  85 C, 1.14 V  75 C              1.17 V
fast_hot  85 C, 1.32 V  75 C              1.29 V
========= ============= ================= ============

The pulse pair is the deck that the cal bench uses for its own pairs (biglum/pairs.py), two frames long, and its transient ends 3 us after the second rise of fclk, which is 2.4 us after the release for a 400 nA pulse of about 1 us. A pulse counts only if the comparator's trip ended it. Q and t0 of each point come from the pair with the currents taken as 100 nA and 400 nA, as the logic takes them (biglum.fit.q_from_pair), so an error of the mirror ratios shifts t0 at every point alike and leaves its drift.

The command fails, and prints no figure, when a header lacks its ``.temp`` line or its ``.param vdd=`` line or holds one of them twice, when the header does not match the corner that signoff names, when ngspice stops or reports an error, and when a pulse is missing or was not ended by a trip.

============================ ====== =============================================================
figure                       unit   meaning
============================ ====== =============================================================
t0_corner_us                 us     t0 at the corner
t0_temperature_point_us      us     t0 at the temperature point
t0_supply_point_us           us     t0 at the supply point
q_corner_fc                  fC     Q at the corner, and likewise at the two other points
temperature_point_c          C      temperature of the temperature point
supply_point_v               V      supply of the supply point
t0_drift_temp_ns_c           ns/C   magnitude of the change of t0 over the change of temperature
t0_drift_supply_ns_mv        ns/mV  magnitude of the change of t0 over the change of supply
t0_slope_temp_ns_c           ns/C   the same change with its sign, positive when t0 rises with heat
t0_slope_supply_ns_mv        ns/mV  the same change with its sign, positive when t0 rises with supply
q_drift_temp_pct_c           %/C    signed change of Q over the change of temperature, no row
q_drift_supply_pct_mv        %/mV   signed change of Q over the change of supply, no row
============================ ====== =============================================================

The project rows are t0_drift_temp, at most 1.0 ns/C, and t0_drift_supply, at most 0.1 ns/mV, at every corner. 1.0 ns/C is 1.7 % of the current read back at 500 nA for 10 C of change after calibration.

Results
-------

The figures below come from the signoff run of ``make test`` on a clean clone at commit 1ab0ebc, on the extracted core.

======================= ========= ========= ========= ========= ============
figure                  typ       slow_cold slow_hot  fast_hot  limit
======================= ========= ========= ========= ========= ============
t0_corner_us            0.21888   0.20215   0.25601   0.23620
t0_temperature_point_us 0.22350   0.20730   0.25078   0.23164
t0_supply_point_us      0.21950   0.20154   0.25408   0.23657
t0_drift_temp_ns_c      0.463     0.516     0.523     0.456     at most 1.0
t0_drift_supply_ns_mv   0.0207    0.0202    0.0642    0.0122    at most 0.1
t0_slope_temp_ns_c      0.463     0.516     0.523     0.456
t0_slope_supply_ns_mv   -0.0207   -0.0202   -0.0642   -0.0122
q_corner_fc             312.56    341.91    341.71    283.50
q_drift_temp_pct_c      0.0007    -0.0003   -0.0013   0.0021
q_drift_supply_pct_mv   -0.0007   -0.0010   0.0012    -0.0011
======================= ========= ========= ========= ========= ============

t0 rises with temperature and falls with supply at every corner. The drift with temperature, 0.46 ns/C to 0.52 ns/C, is near the 0.58 ns/C that the OTA's lag alone was expected to give at typ, and it is 0.9 % of the current read back at 500 nA for 10 C at slow_hot. The drift with supply is largest at slow_hot and uses 64 % of its row there. Q moves by less than 0.003 %/C and 0.002 %/mV.

On the schematic core at commit fa44d4b (``signoff sim signoff/biglum.toml drift --corner CORNER --schematic --samples 0``) the bench read 0.468 ns/C and 0.0231 ns/mV at typ and 0.524 ns/C and 0.0678 ns/mV at slow_hot, and its command took 64 s to 82 s of CPU at one corner (user and system time of ``/usr/bin/time -v`` around signoff sim, on a machine that other jobs shared). Each of the three ngspice runs takes about a third of that.
