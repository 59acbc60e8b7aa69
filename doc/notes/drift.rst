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

The drawn core has no release pin yet, so the bench was run on the schematic core with the kit's junction areas and the estimated wire loads, at commit fa44d4b (``signoff sim signoff/biglum.toml drift --corner CORNER --schematic --samples 0``). It was not run at slow_cold or fast_hot, and not on the extracted core.

======================= ======== ======== ============
figure                  typ      slow_hot limit
======================= ======== ======== ============
t0_corner_us            0.22611  0.26406
t0_temperature_point_us 0.23078  0.25882
t0_supply_point_us      0.22680  0.26203
t0_drift_temp_ns_c      0.468    0.524    at most 1.0
t0_drift_supply_ns_mv   0.0231   0.0678   at most 0.1
t0_slope_temp_ns_c      0.468    0.524
t0_slope_supply_ns_mv   -0.0231  -0.0678
q_corner_fc             294.87   323.45
q_drift_temp_pct_c      0.0015   -0.0006
q_drift_supply_pct_mv   -0.0011  0.0009
CPU of the command (s)  67 to 76 64 to 82
======================= ======== ======== ============

t0 rises with temperature and falls with supply at both corners. The drift with temperature, 0.47 ns/C at typ, is near the 0.58 ns/C that the OTA's lag alone was expected to give there, and it is 0.8 % of the current read back at 500 nA for 10 C. The drift with supply is three times larger at slow_hot than at typ and uses 68 % of its row. Q moves by less than 0.002 %/C and 0.002 %/mV.

The pair at the corner gives the same t0 at typ as the code 16 pair of the trim bench (0.22612 us), whose deck has other frames before it, so the figures are repeatable to about 0.01 ns against the 0.7 ns to 5.2 ns that each step moves t0.

The CPU time is the user and system time of ``/usr/bin/time -v`` around signoff sim. Each corner was run twice on a machine that other jobs shared, and the two runs gave the same figures and the range of CPU time in the table. Each of the three ngspice runs takes about a third of that.
