Model and calibration
=====================

biglum/model.py describes the channel at one corner by PW = Q(code)/I + t0(code) + d(I), where I is the steered mirror current plus the net leakage of the input node and any ambient current, and d is the comparator and ctrl delay beyond the static trip point, a - b/sqrt(slope) through the delays measured at 0.1 V/us and 0.4 V/us. Q is linear in the code between the two end codes, and t0 is linear between its values there. The cal command (biglum/cal.py) takes every parameter from transistor runs at the same corner, through $SIGNOFF_HEADER and $SIGNOFF_NETLIST, on the extracted core.

=============================== ====================================================================================
run (folder under the cal run)   gives
=============================== ====================================================================================
ends                             pulse pairs at codes 0 and 31, steered from the mirror as calibration does
slope                            comparator with bias, ctrl and loads on ramps of 0.1 and 0.4 V/us, and its static trip
leak                             benches/input_leak.sp, the signed net current of every block terminal on the input node
noise                            benches/noise.sp and biglum.noise, the decision noise of the 100 nA and 400 nA pulses
draw_nominal, draw_101 to 120    benches/cal/draw.sp: mirror ratios, comparator and OTA offsets, nominal and 20 seeded draws
chosen                           the pulse pair at the code that the model picks, for core_q_fc and pw_agree_pct
=============================== ====================================================================================

Q at codes 0 and 31 is the pair reading with the real currents (mirror ratio and leakage) and the slope part of d taken out. The reading that the logic makes, with the currents taken as 100 nA and 400 nA, is kept in the model as ``reading_fc``.

Mismatch
--------

Each of the 1000 draws takes the Cf units from the kit's own mismatch coefficient, read at run time from the cap_cmim model (1 % um, so 0.36 % for one 2.77 um unit): 66 fixed units and the five sections of 1 to 16 units, each unit drawn alone. The unit count and area are read from the extracted core in $SIGNOFF_NETLIST, and the command fails if the sections are not 1, 2, 4, 8 and 16 equal units. The transistor terms (the 1x and 4x ratios, and the comparator offset less the OTA offset, which moves Q by Cf times itself) are drawn jointly from the covariance of 20 seeded runs of benches/cal/draw.sp with the kit's mismatch sections (seeds 101 to 120). At typ the seeded runs give sigmas of 0.16 % (1x), 0.14 % (4x) and 1.37 mV (offsets). Switch charge injection and t0 are nominal in every draw. Draw seed 7 and the noise and phase seed 8 are fixed.

Each pulse of a calibration gets its own Gaussian timing noise (the decision noise over the ramp slope at that code, an estimate from .noise) and its own clk phase, and rst_n its own release phase. biglum/calibration.py runs the search of rtl/biglum_cal.sv step for step, and the logic bench holds the two to the same code and t0_count on every case.

The best code of a draw is the code of a sweep of all 32 codes whose noise-free pair reading lies nearest 300 fC (model_code_err_lsb). The distance to the code whose own Q lies nearest is printed as model_charge_code_err_lsb, and is not a row.

Results
-------

The signoff run of ``make test`` on a clean clone (cal bench, 1000 draws at each corner):

=========================== ======== ========== ========== =========
figure                       limit    typ        slow_cold  fast_hot
=========================== ======== ========== ========== =========
model_q_min_fc               291      295.0      293.3      293.6
model_q_max_fc               309      305.7      304.9      304.9
model_frames                 14       13         13         13
model_code_err_lsb           1        1          1          2
model_charge_code_err_lsb             2          2          2
model code                            13         7          21
core_q_fc                    291-309  297.6      300.5      297.8
pw_agree_pct                 +-2      0.16       0.04       0.21
ambient_limit_na                      1.0        1.1        1.0
=========================== ======== ========== ========== =========

One cal run, ``signoff sim signoff/biglum.toml cal --corner CORNER --samples 0 -j 1``, took 276 s of CPU at slow_cold and 210 s at fast_hot. A first typ run with 24 seeded transistor draws took 583 s, when each draw deck ran two operating points and two DC sweeps. Each draw is now one two-point DC sweep (5 s), and 20 draws are run.

ambient_limit_na is the largest current added to the input node during calibration, in 0.1 nA steps, for which every draw still calibrates within 3 % of 300 fC.

Code error
----------

The code error misses by one LSB at fast_hot. The first typ run, with 24 seeded transistor draws, missed too (3 of 1000 draws), and with the 20 draws of the final bench typ reads 1 LSB. Every miss is a draw whose crossing of 300 fC lies near the middle of two codes. One LSB is 2.5 to 2.9 half periods of dN, and one pair reading has about 1.1 half periods of noise at 0.94 mV plus its two 10 ns counts, so two readings on the wrong side end the search 1.5 LSB from the crossing, which is two codes from the best one. Calibrated Q stays within 2 % in those draws. Each attempt below was run on the parameters of that first typ run and of the fast_hot run, over draw seeds 7 to 16 (10 times 1000 draws), in a scratch copy of the search that was not kept, and counts the draws that end 2 LSB away. The copy draws noise and phases in another order than model.run, so its seed 7 is not the cal bench's run.

=============================================================== ======================= =========================
search                                                           typ, seeds 7 to 16      fast_hot, seeds 7 to 16
=============================================================== ======================= =========================
as built, 5 pairs and one corrective pair                        1 0 0 0 0 1 0 0 2 0     4 8 3 1 2 5 8 3 2 6
two 100 nA pulses averaged in the corrective pair (one frame)    0 1 2 0 0 0 0 0 0 2     2 3 2 4 2 5 1 4 2 6
a second 100 nA pulse at the last search code (one frame)        1 0 0 2 0 3 1 0 0 0     2 5 4 3 4 8 1 8 3 5
ties between the two codes kept at the higher code               4 1 2 2 6 5 1 3 3 2     10 14 5 2 3 14 12 4 7 11
=============================================================== ======================= =========================

The two one-frame variants would take the worst case to 14 frames, the limit, and neither brings every seed to zero. The search stays as built.

With the decision noise scaled to 0.8 mV, model.run at seed 7 reads 1 LSB at typ and still 2 LSB at fast_hot, where the LSB is 1.1 % of Q and the 10 ns count alone moves a reading by 0.4 LSB. Without noise every corner reads 1 LSB. The row stays listed in signoff/pending.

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

Every figure meets its row except the code error, which misses by one LSB at two crossings for the same reason as at typ and fast_hot.
