Channel benches
===============

The channel, trim, linearity, cal, noise, startup and input_leak benches run the whole channel or its input node with every block as transistors. This note keeps the failures met while they were brought up, with cause and fix.

Timestep too small at the trip
------------------------------

With ``reltol=1e-4 method=gear`` alone, linearity stopped at 176.6 us at typ and at 52.6 us at slow_cold, and the cal bench's code 0 and 31 pairs stopped at 45 us and 65 us, each with "Timestep too small ... trouble with node vcm". Every stop fell on a trip or a steering edge, when the reset switch closes onto 0.3 V across Cf and the OTA input pair slews. Copies of the slow_cold linearity deck were run with one change each. A larger or stiffer vcm network (100 ohm, 100 pF, no capacitor) and ``maxord=2`` still stopped, ``vntol=1e-5`` passed at typ but stopped at slow_cold, and ``trtol=1`` passed at both. The configuration now sets ``reltol=1e-4 method=gear vntol=1e-5 trtol=1`` for every simulation, and the cal command reads the same line from signoff/biglum.toml. The tighter truncation error costs about 20 % of CPU time on the linearity bench.

Noise operating point
---------------------

The first noise bench held the integrating copy at its operating point with a 1e15 ohm resistor from out to the input node. At typ and slow_cold the operating point failed gmin and source stepping and was found by ngspice's transient fallback, and the integration term read 0.055 mV against 0.58 mV at fast_hot, where the operating point had converged. A 1e12 ohm resistor failed the same way. With 1 Gohm (noiseless, a pole at 160 Hz, far below the 80 kHz lower bound of the integration) every corner converges directly, and the integration term reads 0.52, 0.47 and 0.59 mV. Once the OTA had its boost capacitor, the 1 Gohm copy converged to a second operating point with out at 1.2 V and the input node at 0.14 V, where the estimate reads 0.25 mV. The integrating copy is now held by a 1 TH inductor from out to the input node, which is a short at DC and open above 0.2 Hz, and the post biglum.noise fails any run whose copies sit more than 50 mV from vcm.

Measures in the channel deck
----------------------------

``.meas tran ... param=`` lines that combined two measures with a parameter failed with "insertnumber: fails" when the analysis ran from a .control block. The channel deck now measures in the .control block, takes vdd from the supply vector, and prints the figures with ``print``.

Timestep too small at the steering edges under mismatch
-------------------------------------------------------

With the steering and trim sources ramping over 10 ns, ``signoff sim signoff/biglum.toml trim --corner typ --samples 8`` stopped in draws 2 and 5 at 105.003 us with "Timestep too small ... trouble with node vcm", on the last steering edge. The nominal run and the other six draws passed.

The node name does not point at the cause. vcm is the first node of the deck that no source fixes, and after the stop every transistor reported nan for its current and voltages, so the solution itself had gone to nan. The stiffer vcm networks tried in the section above were chasing that name. Draw 2, rerun alone from its deck with every node saved from 104.99 us, showed no node of the channel moving before the stop. In the last accepted step, 3.3 ns after the ramp began, the kit buffer that the bench puts on cal4 started to conduct, and vbench began to source 1.6 uA. The step after it had to carry that buffer, the mirror's steering inverters and the ten steering switches through their whole transition at once. It failed, and no shorter step recovered. Moving the edge by 0.5 us let the same draw pass, and every earlier steering edge of the run had passed, although the state before each of them was the same to 0.1 mV. The stop therefore depends on where the time steps fall against the buffer's threshold, not on the state of the circuit.

A reset-only copy of the deck, which swaps cal1 and cal4 every microsecond for 40 edges at code 31, made the stop frequent enough to test changes. Each stop came while a rising source (cal1 or cal4) passed 0.36 V to 0.41 V, the threshold of the buffer's input stage.

=============================================== ================== ===========================================
reset-only deck, 40 edges                        draws (seeds)      result
=============================================== ================== ===========================================
as the trim bench, 10 ns ramps                   1 and 3 to 9       6 of 8 stopped (all but 6 and 8)
nominal models                                   none               ran
steering switches without mismatch               1, 4, 7 and 3, 9   1, 4, 7 ran, 3 and 9 stopped
steering switches 0.3 um wide                    1, 4, 7            1 ran, 4 and 7 stopped
ramps of 100 ns                                  4, 7               stopped, at the same input level
edges of 0.1 ns                                  1, 3, 4, 5, 7, 9   ran, 31 s to 40 s of CPU (45 s and 52 s for 6 and 8 with ramps)
=============================================== ================== ===========================================

The trim bench and the cal command now drive cal1, cal4 and trim0 to trim4 with edges of 0.1 ns, as the calibration logic's flops will. The kit buffers then switch within the short steps that follow each source breakpoint. The 10 ns ramp was no real edge, because it held each buffer at its threshold for several nanoseconds. With the first bias cell, the nominal Q did not move (254.56, 310.65 and 364.12 fC at codes 0, 16 and 31 at typ, as before the change). trtol=1 stays in the options.

The project rows q_lowest_code_mismatch, q_highest_code_mismatch and q_untrimmed_spread then ran the trim bench in 10 seeded draws at each corner (``signoff sim signoff/biglum.toml trim --corner CORNER --samples 10 -j 2``), so a draw that stops fails. Every draw simulated:

============================== ================== ================== ==================
figure, 10 draws               typ                slow_cold          fast_hot
============================== ================== ================== ==================
q_code0_fc, at most 285        251.65 to 258.56   275.14 to 282.85   229.01 to 235.15
q_code31_fc, at least 315      359.76 to 369.76   394.50 to 405.65   325.63 to 334.53
q_code16_fc, sigma/mean        0.79 %             0.79 %             0.79 %
CPU of the 11 runs             670 s              632 s              696 s
============================== ================== ================== ==================

The nominal figures of that run are 254.40, 310.37 and 363.72 fC at typ, 278.17, 340.13 and 398.85 fC at slow_cold and 231.57, 281.44 and 329.28 fC at fast_hot. The closest draw is 282.85 fC at code 0 at slow_cold, 2.2 fC inside the limit, with 2.2 fC of sigma at that code, so a larger set of draws would be expected to cross 285 fC now and then. The CPU time is the user time of signoff with two runs at a time, 11 runs (the nominal one and 10 draws) of about 60 s each.

frame.inc still ramps fclk over 2 ns into its kit inverters. No stop was seen on those edges, and they were left as they are.

The figures above are of the schematic core with the first cut's 70 fixed Cf units, before the core was drawn. Two later stops at slow_cold, met while the steering was still driven with 10 ns ramps, went away once the 0.1 ns edges were in. The tapered-reset OTA stopped the trim and cal benches at slow_cold with most values of its vbp filter (doc/notes/ota.rst), and the core with 64 fixed units stopped the trim bench at 13.5 us on its extraction and at 54 us on its schematic. With the 0.1 ns edges, ``signoff sim signoff/biglum.toml trim --corner slow_cold`` on the extracted 64-unit core ran the nominal run and all ten draws (code 0 at 263.0 fC to 266.4 fC).

Crossings
---------

The whole-channel benches were run once, outside CI, at the crossings that the specification's ranges allow, on the extracted core with the release from a source 30 clk periods after fclk, on the cells and benches of commit bff5a39 (``make crossings``, which runs ``signoff sim crossings/crossings.toml channel trim linearity switch ota_pm cal``, 66.8 CPU minutes and 11.1 minutes of wall time on 8 cores). crossings/crossings.toml holds five corners: fast transistors at -20 C and 1.32 V with bcs passives (fast_cold, where the boosted loop is fastest), slow_cold at 1.32 V, fast_hot at 1.14 V, slow transistors at -20 C and 1.14 V with bcs passives, and fast transistors at 85 C and 1.32 V with wcs passives. Every run simulated to its end, and every figure lies inside the rows that the signed-off corners hold.

=============================== ========= ========== ========== ============ ============
figure                          fast_cold slow_cold  fast_hot   slow_cold,   fast_hot,
                                          at 1.32 V  at 1.14 V  bcs passives wcs passives
=============================== ========= ========== ========== ============ ============
channel pw_us (1.164 to 2.236)  1.299     1.536      1.355      1.310        1.584
channel power_uw                675.4     664.5      575.3      561.5        673.6
trim q_code0_fc (at most 285)   223.8     269.5      225.6      224.8        270.2
trim q_code16_fc                276.5     333.3      277.4      277.4        333.4
trim q_code31_fc (at least 315) 327.0     394.3      327.5      327.8        394.1
linearity resid_max_pct (1.5)   0.118     0.084      0.303      0.179        0.181
linearity t0_us (at most 1)     0.191     0.202      0.241      0.199        0.247
linearity repeat_pct            -0.00001  -0.00001   -0.00005   -0.00002     0.00003
switch six_tau_ns (560)         310       391        402        334          480
switch q_inject_signed_fc (3)   -0.39     -0.32      0.37       0.39         -0.61
switch ron_ohm (75)             17.4      22.6       30.4       54.5         19.1
switch leak_off_pa              9.2       0.8        31.2       0.5          38.8
ota_pm pm_deg (55)              69.4      75.3       68.9       90.1         69.9
ota_pm loop_10mhz               0.334     0.250      0.266      0.319        0.256
cal q_min_fc (291)              295.3     296.2      294.9      296.2        295.3
cal q_max_fc (309)              303.0     303.3      302.8      303.5        302.5
cal code_err_lsb (1)            1         1          1          1            1
cal failed draws (0)            0         0          0          0            0
cal model code                  23        8          23         23           7
cal core_q_fc (291 to 309)      300.2     301.3      300.9      301.1        298.1
cal pw_agree_pct (2)            -0.02     0.14       0.00       -0.01        0.03
cal ambient_limit_na            1.4       1.2        1.5        1.4          1.5
=============================== ========= ========== ========== ============ ============

Power is a row at typical only. The highest figure, 675 uW with fast transistors at -20 C and 1.32 V, is still under the 770 uW of that row. The boosted loop gain at 10 MHz reads 0.334 at fast_cold and 0.319 with slow transistors against bcs passives, above the 0.3 that the plan gives the boosted loop, with 69 and 90 degrees of phase margin, and the reset term of the noise estimate was not run at these crossings. The ambient current for which calibration holds 3 % falls to 1.2 nA with slow transistors at -20 C and 1.32 V, which the datasheet gives as the limit.

The table is of the cells of commit bff5a39, with 66 fixed Cf units. With 68 units (commit 1ab0ebc) the two runs that bound the trim range and the ambient limit were repeated, one bench at one crossing each (``signoff sim crossings/crossings.toml trim --corner C`` and ``cal``). The other crossings were not run again.

=============================== ================ =====================
figure, 68 fixed units          slow_cold at     fast_hot, wcs
                                1.32 V           passives
=============================== ================ =====================
trim q_code0_fc (at most 285)   277.4            278.0
trim q_code16_fc                341.4            341.4
trim q_code31_fc (at least 315) 402.4            402.2
cal q_min_fc, q_max_fc          295.7, 304.3     not run
cal model code                  6                not run
cal core_q_fc                   301.5            not run
cal ambient_limit_na            1.3              not run
=============================== ================ =====================

The crossings before release moved to the logic were run at four of these corners on the analog release, at commit f971ea3 and earlier. Their t0 was 0.687 us to 0.791 us, and every other figure lay inside its row, as here.

Extracted core in the channel benches
-------------------------------------

The core is listed in signoff/biglum.toml with its layout, and no deck includes cells/core.spice any more, so the core that a bench instantiates comes from signoff's cells.spice only. In the signoff run of ``make test`` on a clean clone, the run folders of channel, trim, linearity, noise, ota_pm, startup and cal at typ hold a cells.spice whose only core subcircuit begins ``* core, extracted by Magic``. The deck that the cal command writes for itself (cal/typ/ends/run.sp) includes $SIGNOFF_HEADER, $SIGNOFF_NETLIST (that cells.spice), the kit's standard cells, cells/biglum.spice and benches/frame.inc, and nothing else. ngspice keeps the first of two definitions of a subcircuit with only a warning, which is why the schematic core is not included as well.

Trim decks under mismatch
-------------------------

The trim bench (benches/trim.sp) keeps its six frames, the pairs at codes 0, 16 and 31 that the rows q_lowest_code, q_highest_code and q_untrimmed read at every corner. It now ends at 113 us, 2.4 us after its last release, where the 400 nA pulse at code 31 has tripped by 111.7 us at slow_cold on the schematic.

The project's mismatch rows read one pair each, so each has a deck of its own with that pair alone (benches/trim_code0.sp, trim_code16.sp and trim_code31.sp, benches trim_code0, trim_code16 and trim_code31). cal1 is on in the first frame and cal4 in the second, moved at 25 us with 0.1 ns edges as in the trim deck, and the trim code is held for the whole run. The transient ends at 33 us, 2.4 us after the second release. The post is biglum.trim with the code as its argument. A draw that stops, a pulse that is still high at the end and a pulse that fclk ended each fail the draw, and every draw is judged. A bench whose rows all have samples gets no nominal run: ``signoff sim signoff/biglum.toml trim_code0 --corner typ --schematic --samples 2`` made the runs typ_sample_1 and typ_sample_2 only. A draw of the one-pair deck gives exactly the figure of the same draw of the six-frame deck, because the seed and the devices are the same (238.78 fC to 239.10 fC at code 0 and 348.68 fC to 349.00 fC at code 31 for the first two draws at typ on the schematic, in both decks).

Each mismatch row runs at typ and at the corner where it was worst in the clean-clone run at commit f971ea3. For the rows with a limit that is the corner whose nominal figure lay nearest the limit. The spread has no limit, and it runs where the draws spread most.

========================= =================================== ====== ========= ======== ======== ==============
row                       figure at f971ea3                   typ    slow_cold slow_hot fast_hot corners now
========================= =================================== ====== ========= ======== ======== ==============
q_lowest_code_mismatch    q_lowest_code (fC, at most 285)     249.7  271.9     273.0    228.2    typ, slow_hot
q_highest_code_mismatch   q_highest_code (fC, at least 315)   364.4  397.9     397.9    331.6    typ, fast_hot
q_untrimmed_spread        spread of the draws (stretch)       0.0044 0.0044    not run  0.0043   typ, slow_cold
ota_bandwidth_mismatch    ota_bandwidth (MHz, at least 15)    21.8   21.7      17.2     21.9     typ, slow_hot
ota_phase_margin_mismatch ota_phase_margin (deg, at least 55) 72.8   91.8      76.9     67.8     typ, fast_hot
========================= =================================== ====== ========= ======== ======== ==============

slow_hot was not among the mismatch corners before, so q_lowest_code_mismatch and ota_bandwidth_mismatch are judged there for the first time. The draws of the run at f971ea3, on the extracted core for the trim rows and ota_pm and on the schematic for ota, are kept here for the corners that no longer run them.

=================================== ============== ============== ======== ==============
row, least and greatest of 10 draws typ            slow_cold      slow_hot fast_hot
=================================== ============== ============== ======== ==============
q_lowest_code_mismatch (fC)         248.9 to 252.2 271.2 to 274.7 not run  227.4 to 230.6
q_highest_code_mismatch (fC)        363.2 to 368.3 396.8 to 402.1 not run  330.3 to 335.1
q_untrimmed_spread (sigma/mean)     0.0044         0.0044         not run  0.0043
ota_bandwidth_mismatch (MHz)        21.70 to 21.96 21.55 to 21.82 not run  21.71 to 21.99
ota_phase_margin_mismatch (deg)     72.6 to 72.9   90.7 to 93.8   not run  67.7 to 67.9
=================================== ============== ============== ======== ==============

At the new corners, on the schematic with the logic-timed release at commit fa44d4b, 10 draws of trim_code0 at slow_hot all simulated and read 260.70 fC to 264.27 fC, and 10 draws of the ota bench at slow_hot read 17.05 MHz to 17.25 MHz. 10 draws of trim_code31 at fast_hot all simulated and read 313.06 fC to 317.51 fC, seven of them under 315 fC, and the nominal trim deck reads 314.85 fC there. The schematic core lacks the 36.9 fF of wiring across Cf that the extracted core had, and the 66 fixed units were counted with that wiring. On the extracted core the same draws read 330.3 fC to 335.1 fC at f971ea3. The fixed part is now 68 units, and the trim_schematic rows hold the schematic core to the range at every corner (doc/notes/cf_array.rst).

CPU time
~~~~~~~~

The CPU times below are the user and system time of ``/usr/bin/time -v`` around ``signoff sim signoff/biglum.toml BENCH --corner typ --schematic``, with ``--samples 0`` for the nominal run and ``--samples 2`` for draws (signoff takes no single sample), on a machine that other jobs shared. Where two decks were compared, ngspice was also run alone on the two decks side by side.

======================================= =============== ================= ===============
run at typ, schematic                   signoff sim (s) ngspice alone (s) time points
======================================= =============== ================= ===============
six-frame trim deck to 120 us, nominal  80.9            65.7, 69.2        10165
six-frame trim deck to 120 us, one draw 63.8            64.9, 65.9        10121
six-frame trim deck to 113 us, nominal  75.7, 82.5      72.0              9815
one-pair deck to 33 us, one draw        22.0 to 24.2    21.9              2875
drift, three one-pair runs              67 to 76                          about 2870 each
======================================= =============== ================= ===============

The six-frame draw is the run with two draws (208.4 s) less the nominal run. The one-pair draw takes 0.35 of a six-frame draw. The shorter nominal deck saves 3.4 % of the time points, which is less than the spread of the CPU time between runs. The one-pair draws at the other corners took 22.1 s to 22.9 s each.

Two other settings of the one-pair deck at code 0 were timed with ngspice alone. A maximum step of 100 ns in place of 20 ns took 16.1 s against 20.9 s and 1669 time points against 2889, with Q 238.631 fC against 238.634 fC and both widths about 0.1 ns longer. No maximum step took 92.4 s and 17577 time points. The one-pair decks take the 100 ns maximum step, because 0.003 fC is far below the spread of the draws. A clean-clone run at commit 1b41526 then took 147.6 CPU minutes against 130.7 for the same work at 47764cc, so the nominal trim deck, the cal bench's pairs and the drift bench were given the 100 ns step as well. At typ (``signoff sim``, one corner each, on the same machine at the same time) the trim deck went from 131 s to 102 s of CPU with Q unchanged to 0.01 fC and t0 0.1 ns longer, and the cal bench from 436 s to 356 s with the same calibrated Q to 0.01 fC and model_agreement 0.0579 % against 0.0579 %. The clean-clone run at commit 3fb82e0 then failed: the cal bench's pair run at slow_cold stopped with a time step too small at node vcm at 130.6 us, on a rise of release, so every cal row gave no value there and the four_unit_on_en1 fault could not be judged. The trim deck ran at every corner. The cal and drift pairs went back to the 20 ns step, which has run through at every corner and crossing, and the nominal trim deck keeps 100 ns. The stop is of the same kind as the co-simulation's on a steering edge (doc/notes/cosim.rst): a finer maximum step passes the edge, and no device behind it was found.

The clean-clone run at f971ea3 took 193 CPU minutes on the slower of two machines, 164 of them in simulation, and the trim bench's 34 runs of the six-frame deck took 96 of those, 2.82 minutes a run. With the run counts above, and the costs in units of a six-frame run, CI on that machine changes as follows.

============================================= ===== ============== =======
runs in CI                                    count six-frame runs minutes
============================================= ===== ============== =======
trim deck, nominal and 30 draws (before)      34    34             96
trim deck, nominal                            4     3.9            11
one-pair decks, 10 draws at two corners a row 60    21.0           59
drift, three one-pair runs a corner           12    4.2            12
ota and ota_pm, 10 draws fewer each           -20   -0.7           -2
every other bench, unchanged                                       68
simulation in all, before                                          164
simulation in all, now                                             148
============================================= ===== ============== =======

The trim rows alone take the simulation from 164 to 136 minutes, and the drift bench adds 12, by these estimates from the run counts. The one-pair decks then took the 100 ns maximum step. The clean-clone runs at commits 2fac069 and 47764cc, with the core redrawn and its slow_hot corner added, took 134.1 and 130.7 CPU minutes in all on the faster machine, against 129.4 at f971ea3 there, and were not run on the slower one.
