Model and calibration
=====================

biglum/model.py describes the channel at one corner by PW = Q(code)/I + t0(code) + d(I), where I is the steered mirror current plus the net leakage of the input node and any ambient current, and d is the comparator and ctrl delay beyond the static trip point, a - b/sqrt(slope) through the delays measured at 0.1 V/us and 0.4 V/us. Q and t0 per code come from pulse pairs at codes 0, 15, 16 and 31: the four low sections share one step per unit from codes 0 and 15, the MSB section is the step from 0 to 16, and code 31 gives the change of the low sections' step with the MSB set. A straight line between codes 0 and 31 put code 16 0.24 to 0.37 LSB too low, and the fringe of the bottom plates onto the input node makes the step from 15 to 16 about 0.82 LSB, so the best code of a sweep needs the measured codes. The cal command (biglum/cal.py) takes every parameter from transistor runs at the same corner, through $SIGNOFF_HEADER and $SIGNOFF_NETLIST, on the extracted core.

=============================== ====================================================================================
run (folder under the cal run)   gives
=============================== ====================================================================================
codes                            pulse pairs at codes 0, 15, 16 and 31, steered from the mirror as calibration does
slope                            comparator with bias, ctrl and loads on ramps of 0.1 and 0.4 V/us, and its static trip
leak                             benches/input_leak.sp, the signed net current of every block terminal on the input node
noise                            benches/noise.sp and biglum.noise, the decision noise of the 100 nA and 400 nA pulses
draw_nominal, draw_101 to 120    benches/cal/draw.sp: mirror ratios, comparator and OTA offsets, nominal and 20 seeded draws
chosen                           the pulse pair at the code that the model picks, for core_q_fc and pw_agree_pct
=============================== ====================================================================================

Q at each measured code is the pair reading with the real currents (mirror ratio and leakage) and the slope part of d taken out. The reading that the logic makes, with the currents taken as 100 nA and 400 nA, is kept in the model as ``reading_fc``.

Mismatch
--------

Each of the 1000 draws takes the Cf units from the kit's own mismatch coefficient, read at run time from the cap_cmim model (1 % um, so 0.36 % for one 2.77 um unit): 68 fixed units and the five sections of 1 to 16 units, each unit drawn alone. The unit count and area are read from the extracted core in $SIGNOFF_NETLIST, and the command fails if the sections are not 1, 2, 4, 8 and 16 equal units. The transistor terms (the 1x and 4x ratios, and the comparator offset less the OTA offset, which moves Q by Cf times itself) are drawn jointly from the covariance of 20 seeded runs of benches/cal/draw.sp with the kit's mismatch sections (seeds 101 to 120). At typ the seeded runs give sigmas of 0.16 % (1x), 0.14 % (4x) and 1.37 mV (offsets). Switch charge injection and t0 are nominal in every draw. Draw seed 7 and the noise and phase seed 8 are fixed.

Each pulse of a calibration gets its own Gaussian timing noise (the decision noise over the ramp slope at that code, an estimate from .noise) and its own clk phase, and rst_n its own release phase. biglum/calibration.py runs the search of rtl/biglum_cal.sv step for step, and the logic bench holds the two to the same code and t0_count on every case.

The best code of a draw is the code of a sweep of all 32 codes whose noise-free pair reading lies nearest 300 fC (model_code_err_lsb). The distance to the code whose own Q lies nearest is printed as model_charge_code_err_lsb, and is not a row.

Search
------

biglum/calibration.py runs the search of rtl/biglum_cal.sv. Five SAR pairs from code 16 decide one bit each. A least-squares line dN = a + b code through their five readings gives the code where dN is 225 half periods, one pair is measured there for t0, and the line through all six readings gives the kept code. The search that it replaced kept the nearer of the last two binary decisions, and its misses were draws whose crossing of 300 fC lies near the middle of two codes. One LSB is only a few half periods of dN:

=========== ================== ================= =================
corner      LSB (half periods)  noise at 100 nA   noise at 400 nA
=========== ================== ================= =================
typ         2.75                0.933 mV          0.899 mV
slow_cold   3.02                0.800 mV          0.773 mV
slow_hot    3.00                0.952 mV          0.919 mV
fast_hot    2.48                1.098 mV          1.062 mV
=========== ================== ================= =================

``python3 -m biglum.search_study`` runs both searches in the model over draw seeds 7 to 16, 1000 draws each, on the committed parameters of every corner (tests/cases/model_CORNER.json), with the decision noise as estimated and doubled. It counts the draws that end 2 LSB or more from the best code:

=========== ================= ========================== ========================== ========= =============
corner      noise             line, seeds 7 to 16         nearer of two, 7 to 16     line all  nearer all
=========== ================= ========================== ========================== ========= =============
typ         as estimated      0 0 0 0 0 0 0 0 0 0        0 0 0 1 2 0 0 0 1 1        0         5
typ         doubled           0 0 1 0 0 0 0 2 0 0        17 28 33 24 28 21 34 19    3         246
                                                         20 22
slow_cold   as estimated      0 0 0 0 0 0 0 0 0 0        1 0 0 0 0 0 0 0 0 0        0         1
slow_cold   doubled           0 0 0 0 0 1 0 0 0 0        7 11 6 6 9 12 10 13 6 9    1         89
slow_hot    as estimated      0 0 0 0 0 0 0 0 0 0        0 1 0 0 0 2 2 0 1 1        0         7
slow_hot    doubled           0 1 1 0 0 1 0 1 0 1        16 23 25 20 20 22 24 22    5         203
                                                         11 20
fast_hot    as estimated      0 0 0 0 0 0 0 0 0 0        1 4 5 1 2 5 6 3 3 5        0         35
fast_hot    doubled           0 3 0 3 4 2 2 1 2 1        62 68 60 59 57 61 68 63    18        607
                                                         56 53
=========== ================= ========================== ========================== ========= =============

With the line no draw ends 2 LSB away at any corner at the estimated noise, and every draw takes 13 frames. With the noise doubled the line keeps 1 LSB in all but 18 of 10000 draws at fast_hot, where the nearer of two misses in 607. Calibrated Q over the 10000 draws lies within 292.7 fC to 306.9 fC with the line at doubled noise. The run took 196 s of CPU.

Results
-------

The signoff run of ``.ci/run`` on a clean clone at commit f971ea3 (cal bench, 1000 draws at each corner):

============================== ======== ========== ========== ========== ==========
figure                          limit    typ        slow_cold  slow_hot   fast_hot
============================== ======== ========== ========== ========== ==========
model_q_min_fc                  291      295.0      295.5      296.4      295.1
model_q_max_fc                  309      303.5      303.5      304.3      302.6
model_frames                    14       13         13         13         13
model_code_err_lsb              1        1          1          1          1
model_draws_2lsb                         0          0          0          0
model_failed_draws              0        0          0          0          0
model_code_err_2x_noise_lsb              2          1          1          1
model_draws_2lsb_2x_noise                1          0          0          0
model_charge_code_err_lsb                1          1          1          1
lsb_half_periods                         2.78       3.05       3.02       2.50
q16_above_line_lsb                       -0.19      -0.13      -0.20      -0.25
step_15_16_lsb                           0.82       0.85       0.84       0.81
model code                               14         7          7          22
core_q_fc                       291-309  301.2      300.5      301.2      301.0
pw_agree_pct                    +-2      0.062      -0.007     0.010      0.033
ambient_limit_na                         1.4        1.4        1.2        1.7
============================== ======== ========== ========== ========== ==========

The doubled-noise figures are the same 1000 draws with the decision noise doubled, and have no row. Code 16 lies 0.13 to 0.25 LSB below the straight line from code 0 to code 31, and the MSB step is 0.81 to 0.85 LSB, as the trim bench reads too.

ambient_limit_na is the largest current added to the input node during calibration, in 0.1 nA steps, for which every draw still calibrates within 3 % of 300 fC.

Failed calibrations
-------------------

A draw whose calibration ends with failed high keeps trim 16 and t0_count 255, as the logic does, and counts in every figure with the Q and the code error of code 16. model_failed_draws counts such draws and is held to 0 by the project row cal_failed_draws. The model first refused a run with any failed draw as an error, which was right while a failure could only come from a broken input. With the windows on each reading a broken mirror ends every draw failed: on the planted fault tests/faults/four_unit_on_en1.patch, cal1 steers 200 nA and cal4 300 nA, and dN falls below 150 half periods. The first clean-clone run with the windows therefore gave no value for q_calibrated_high under that fault, and the fault was reported as not caught. With failed draws counted, ``signoff sim signoff/biglum.toml cal --corner typ -j 1`` on a patched copy printed model_failed_draws = 1000 and q_calibrated_high 312.4 fC, so the row misses again, together with cal_code_error (15 LSB) and cal_failed_draws.

Code error
----------

With the nearer of the last two decisions the code error read 2 LSB at fast_hot (model_code_err_lsb, seed 7), and 1 LSB at typ and slow_cold. Three variants of that search were tried before the line, each over draw seeds 7 to 16 on the parameters of the typ and fast_hot cal runs of that time (Q as a line from codes 0 and 31), counting the draws that end 2 LSB away:

=============================================================== ======================= =========================
search                                                           typ, seeds 7 to 16      fast_hot, seeds 7 to 16
=============================================================== ======================= =========================
nearer of two, 5 pairs and one corrective pair                   1 0 0 0 0 1 0 0 2 0     4 8 3 1 2 5 8 3 2 6
two 100 nA pulses averaged in the corrective pair (one frame)    0 1 2 0 0 0 0 0 0 2     2 3 2 4 2 5 1 4 2 6
a second 100 nA pulse at the last search code (one frame)        1 0 0 2 0 3 1 0 0 0     2 5 4 3 4 8 1 8 3 5
ties between the two codes kept at the higher code               4 1 2 2 6 5 1 3 3 2     10 14 5 2 3 14 12 4 7 11
=============================================================== ======================= =========================

Those runs used a scratch copy of the search that was not kept, on parameter files that were not kept either, so the table cannot be reproduced from committed code. Its first row corresponds to the nearer-of-two search that biglum/search_study.py keeps, which on today's parameters gives the counts of the Search section. With the noise scaled to 0.8 mV the nearer of two still read 2 LSB at fast_hot, because one 10 ns count moves a reading by 0.4 LSB there.

Crossings
---------

``signoff sim crossings/crossings.toml cal -j 2`` ran the cal bench once at the four crossings of the specification's ranges, outside CI:

======================== ========= ========= ======= ========= ========== ============= ===========
crossing                 q_min_fc  q_max_fc  frames  code_err  core_q_fc  pw_agree_pct  ambient_na
======================== ========= ========= ======= ========= ========== ============= ===========
slow_cold_high_supply    294.8     306.6     13      2         300.2      0.05          1.1
fast_hot_low_supply      293.1     305.2     13      2         297.9      0.21          1.1
slow_cold_fast_passives  294.8     304.3     13      1         300.3      0.19          0.8
fast_hot_slow_passives   293.1     305.3     13      1         301.8      0.08          1.3
======================== ========= ========= ======= ========= ========== ============= ===========

Every figure meets its row except the code error, which misses by one LSB at two crossings for the same reason as at fast_hot. That run had the nearer-of-two search and Q as a line from codes 0 and 31. ``make crossings`` on the cells of commit bff5a39, with the line search and the release from the logic, met every cal row at five crossings, with a code error of 1 LSB and no failed draw at each (doc/notes/channel.rst).
