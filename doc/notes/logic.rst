Calibration logic bench
=======================

biglum_cal (rtl/biglum_cal.sv) runs the start-up calibration of the channel on a 50 MHz clk. It steers the reference current, counts pw on both clk edges and writes the trim code and t0_count. In every frame, during calibration and after it, it also times release, which opens the reset switch's trailing devices and starts pw. biglum.calibration is its Python copy of the calibration, step for step, and every expected value of the testbenches below comes from it.

Sequence
--------

After the release of rst_n the logic waits for a fall of fclk. It then measures one frame with cal1 (100 nA) and one with cal4 (400 nA) at each code under test, and works on the readings while fclk is low.

1. Five SAR pairs from code 16. A bit is kept when dN = N1 - N4 is at most 225 half periods.
2. A least-squares line dN = a + b code through the five readings gives the code where dN is 225, as (2 numerator + slope) / (2 slope) rounded down and clamped to 31. The slope is n S(c dN) - S(c) S(dN) and the numerator 225 (n S(c^2) - S(c)^2) + S(c) S(c dN) - S(dN) S(c^2). A slope of 0 or less fails the calibration, and a negative numerator gives code 0.
3. One pair at that code gives t0_count = (4 N4 - N1 + 1) / 3, rounded down, 0 when negative and at most 254.
4. The line is fitted again through all six readings, and its code is kept with the t0_count of step 3.

A frame gives no valid reading when pw has no end seen while fclk is high, when there is no pulse, when fclk glitches low or pw rises twice in the frame, or when a reading lies outside its window (N1 200 to 700, N4 50 to 300, dN 150 to 330 half periods). Such a frame is measured once more at the same code and current with the sums kept. For a dN outside its window the 100 nA frame is measured again and N4 kept, because the 100 nA pulse is four times as long and so the likelier to have been disturbed. A 400 nA reading that its own window passes but that puts dN out of its window therefore ends calibration failed. A second invalid reading in one calibration ends it with failed high, trim 16 and t0_count 255. done rises and busy falls at the end of calibration, which takes 12 measured frames, or 13 with one repeated frame, and one more frame when the release of rst_n misses a fall of fclk, so it ends within 14 frames.

fclk passes a two-flop synchroniser and counts as fallen only after four low samples in a row, so a low glitch of fclk shorter than three clk periods does not end the frame. A high sample after a low one in the high half marks the frame as disturbed. pw has its own synchroniser on each clk edge, and the reading is the sum of the two counts. The falling-edge count is held in a rising-edge register before it is summed (doc/notes/flow.rst).

=========== ===== ===== =================================================================
port        dir   width function
=========== ===== ===== =================================================================
clk         in    1     50 MHz
rst_n       in    1     asynchronous reset, low active, released through a synchroniser
fclk        in    1     frame clock, 50 kHz, asynchronous
pw          in    1     pulse from the channel, asynchronous
release     out   1     opens the trailing devices of the reset switch and starts pw, from a flop
cal1        out   1     steer 100 nA into the input
cal4        out   1     steer 400 nA into the input
trim        out   5     trim code of Cf, 16 during reset and after a failed calibration
busy        out   1     high from reset until done
done        out   1     calibration finished
t0_count    out   8     t0 in 10 ns steps, 255 when calibration failed
failed      out   1     with done, calibration failed
=========== ===== ===== =================================================================

Release
-------

release rises a fixed count of rising clk edges after the synchronised rise of fclk and falls with the synchronised fall. The count, RELEASE_COUNT = 28 (560 ns), lies above six time constants of the boosted reset loop at every corner (513 ns at the slowest). release comes straight from a flop, because it drives the gates of the reset switch and the pw gate of ctrl, and it is low while reset_n_sync is low, so an assertion of rst_n clears it at once. It runs the same way after done and after a failed calibration.

With fclk on the clk grid, release rises 30 clk periods after fclk and falls 3 periods after its fall, as the source in benches/frame.inc does. The edges count from the first rising clk edge after an edge of fclk:

==================================================== ===============================================================
event                                                release
==================================================== ===============================================================
rise of fclk                                         rises on the 30th rising clk edge, two synchroniser flops and
                                                     the count of 28
fall of fclk                                         falls on the 3rd rising clk edge, the first on which the
                                                     synchronised fclk reads low
low glitch in the high half, caught on edge N        falls on edge N + 2, or does not rise when N + 2 is at most 30,
                                                     and stays low until the glitch filter has ended the frame
low glitch that no rising clk edge catches           no effect
high glitch in the low half over at most 27 edges    no release, and the next frame's release is normal
rst_n asserted                                       low at once
rst_n released                                       rises in the first frame whose rise of fclk comes after the
                                                     3rd rising clk edge after the release, the logic's first sample
                                                     of fclk
==================================================== ===============================================================

A glitch caught on the 29th edge is seen only after release has risen, so release is then high for one clk period. That frame is disturbed and gives no reading. A glitch caught on the first edge is not in the high half to the logic, which sees fclk rise one edge later. The synchronised fclk holds its reset value for two edges after the release of rst_n, so release is armed only by a low seen after that. A release of rst_n in the high half, or less than three clk periods before the rise of fclk, therefore gives no release in that frame. A high glitch over 28 rising clk edges or more is a frame to the logic, and gives a release.

release is a Verilog keyword, so the port is the escaped identifier ``\release``. Icarus, Verilator, Yosys with slang and OpenROAD all read it, and the routed block has a pin named release (doc/notes/flow.rst).

Datapath
--------

One adder serves the whole fit. Products are formed by shift and add over the bits of the smaller factor, and the two quotients by a restoring divide, so there is no multiplier and no parallel divider. The work after a pair takes at most 122 clk periods from the fall of fclk, against 500 in the low half.

================ ========== ====================================================
register         bits       content
================ ========== ====================================================
n1, n4           10, 9      readings of the pair in half periods
difference       9          dN of the pair, 150 to 330
sum_code         8          S(c), up to 6 x 31
sum_square       13         S(c^2), up to 6 x 961
sum_difference   11         S(dN), up to 6 x 330
sum_product      16         S(c dN), up to 6 x 31 x 330
slope            20, signed n S(c dN) - S(c) S(dN)
acc              28, signed the adder's accumulator, products up to 2^24
multiplicand     28, signed shifted operand or divisor
multiplier       11         factor, shifted right, or quotient, shifted in
================ ========== ====================================================

The code divide takes six quotient bits and clamps any quotient of 32 or more to 31, and the t0 divide by 3 takes nine.

Testbench
---------

clk runs at 50 MHz and fclk at 50 kHz, low in the first half of each 20 us frame. Each case sets the clk phase, which puts the edges of fclk at a different offset from the clk edges in every case, and the time within the frame at which rst_n is released. It starts half a frame before its first fall of fclk with rst_n low, so a release just after that fall follows a real edge.

The testbench's channel gives pw = release and fclk and not tripped, 1 ns late for the kit buffer and ctrl's gates, with a trip latch that fclk low clears, as cells/ctrl.spice does. pw therefore rises 1 ns after the rising clk edge that raises release, at the same offset from the clk edges in every frame. In a frame in which the logic steers exactly one of cal1 and cal4 while rst_n is high, the testbench reads trim and the steering at the rise of fclk, and the trip ends pw after the case's mean width for that code and current plus the noise value of that measurement, counted from the rise of pw. The n-th measured frame after a release of rst_n takes the n-th noise value. In any other frame the input is dark, and pw falls 1 ns after fclk. A frame without release has no pulse.

A pw edge or a release of rst_n that would fall exactly on a clk edge is moved 1 ps later, in the testbench and in the generator alike, and the clk phase is never a multiple of 10 ns from the frame, so fclk never moves on a clk edge either. Widths, readings and expected values are therefore exact, and the testbench compares them for equality.

Each measured frame can also be broken on purpose:

====== =====================================================
mode   pw in that frame
====== =====================================================
0      the width for the code and current plus the noise
1      dark, pw falls 1 ns after fclk
2      stuck low, no pulse
3      stuck high from this frame to the end of the case
====== =====================================================

A case can also hold pw high or low for a run of frames (its stuck field), can put one 5 ns low glitch on fclk in the high half of one frame (its glitch field, at least one clk period after the rise), and can put one high glitch on fclk in the low half of one frame (its spike field: frame, offset from the fall and length, at most 27 clk periods and at least 1 us from both edges of fclk). The low glitch clears the channel's trip latch and holds its reset switch, so pw has a gap as long as the glitch. A glitch placed across a rising clk edge is caught by the fclk synchroniser, which drops release, so pw ends two clk periods later. One across a falling edge is seen only by the pw synchroniser on that edge, release stays high, and a full pulse starts again after it.

Checks
------

The logic bench judges every calibration case on these rules. A trace that differs counts once for each measured frame in failures, and any other broken rule once for the case.

================================ ================================================================
check                            rule
================================ ================================================================
done                             rises, and the outputs hold through the next fall of fclk
result                           trim, t0_count and failed equal the Python's
trace                            the code, current and count of every measured frame equal the
                                 Python's, the count read from the logic's sum (dut.reading) at
                                 the end of the frame
measurements                     the number of measured frames equals the Python's
frames                           rising edges of fclk from the release of rst_n to done equal
                                 calibration.frames with the clk phase, and are at most 14
best code                        failed low and abs(code - best) at most 1, where best is the
                                 draw's best code (the straight-line cases: argmin of
                                 abs(Q(code) - 300 fC))
after done                       cal1, cal4 and busy low
outputs                          never x or z after the first reset
steering                         cal1 and cal4 never high together, and trim, cal1 and cal4
                                 change only while fclk is low, and no output moves later than
                                 200 clk periods after a fall of fclk
busy                             the complement of done
release                          in every frame of every case, each rise and fall exactly on the
                                 clk edge of the table in the release section, and no other edge,
                                 also in reset, after done and around glitches
glitch and spike                 applied before the case ends
================================ ================================================================

Every edge of release is compared with the edges that the testbench works out from its own fclk, glitches, clk phase and rst_n, so a release that rises early or late, twice, in reset or after a glitch, or falls at any other time counts in failures. The release check runs in the logic bench and in the reset test, and releases in the figures counts the rises that it saw.

A case that is held to a best code and ends failed, more than 1 LSB from its best code or after more than 14 frames is a miss. The generator marks it so from the Python's result, the testbench prints it on a ``miss:`` line and counts it in misses, and it is left out of frames and code_err_lsb. It must still match the Python on every other check, so a miss is never a failure. Cases whose readings are broken on purpose are not held to a best code (best is written as -1).

The count sweep checks the count on both clk edges. One pulse a frame is lengthened by 1 ns a frame over 30 ns at a random clk phase, and the count read from dut.reading after each frame must equal the Python's, rise by exactly 1 at each step and step every 10 ns.

Cases
-----

tests/cases/logic.py writes the case files (``python3 -m tests.cases.logic``, or ``make logic_cases``). Each file's first line names the command that wrote it, and a test checks that every committed file equals a fresh one.

==================== ===== ==========================================================================
file                 cases content
==================== ===== ==========================================================================
draws_typ.txt        50    draws of the model at typ with timing noise, random clk phase and release
draws_slow_cold.txt  50    the same at slow_cold
draws_slow_hot.txt   50    the same at slow_hot
draws_fast_hot.txt   50    the same at fast_hot
codes.txt            32    noise-free straight-line channels whose best code is each of 0 to 31
invalid.txt          10    pw dark in measurement 0, 5 and 11, stuck low in 0 and 10, stuck high from
                           0 and 7 on, a pulse between two clk edges in 0 and 3, and one holding only
                           the first clk edge after its rise (a falling one) in 2
disturbed.txt        40    an fclk glitch across a rising clk edge in each of the 13 frame positions
                           and across a falling edge in 2, one wild reading in each of the 12
                           measured positions, a 100 nA reading 40 % long in each of the 6 pairs,
                           pw stuck high and stuck low for three frames from measurement 0 and 7,
                           and a glitch across the 10th, 28th and 29th rising clk edge after a rise
                           of fclk; each glitch case also has a high glitch of fclk after done
release.txt          48    rst_n released 1 ns to 100 ns before and after both edges of fclk, and at
                           random
sweep.txt            2     the count sweep
reset.txt            7     calibrations that rst_n interrupts (reset test)
==================== ===== ==========================================================================

The logic bench runs 332 cases and the reset test 7.

A draw comes from the model (biglum/model.py) with the parameters in tests/cases/model_CORNER.json, the model.json that the cal bench wrote at that corner. It gives the mean pulse width at each code for 100 nA and 400 nA, the rms noise of one pulse at each current, Q at each code and the best code, which is that of a sweep of all 32 codes whose noise-free pair reading lies nearest 300 fC, as in the cal bench's code error. Each corner is drawn with seed 1, and its noise and phases come from a seed of the generator's own that is made from the corner's name.

The glitch positions count the frame that waits for the first fall of fclk as position 0 (the release is in the low half), and the measured frames from 1. Even positions put the glitch in the middle of the pulse and odd ones after its end. The glitches on the 10th and 28th edge come before release, so that frame has no pulse, and the one on the 29th ends release one clk period after it rose. The high glitches lie in the low half of the second frame after done, so they leave the calibration alone, and take turns between 5 ns across a rising clk edge, 5 ns across a falling one, and 522 ns across 27 rising edges, the most that give no release. A wild reading is a third of a 100 nA pulse or three times a 400 nA one, which falls outside its own window. The 100 nA pulse 40 % long stays inside its window, so only dN can show it. The stuck cases and the cases with pw stuck high to the end are expected to end failed and are not held to a best code. rst_n low for 100 ns in the middle of a pulse is reset_mid_pulse in reset.txt.

Reset test
----------

The reset test starts with rst_n, fclk and pw unknown. It asserts rst_n with clk running and fclk and pw still unknown, and every output must be known and at its reset value (release, cal1 and cal4 low, trim 16, busy high, done, failed and t0_count 0) 1 ps later and 400 ns later. Each case then releases rst_n in the high half of a frame and asserts it again at the listed times, and 1 ps after each assertion the outputs must be at their reset values. The calibration after the last release must complete with the Python's result, on the checks of the logic bench.

================================ ====================================================
case                             rst_n asserted
================================ ====================================================
reset_waiting                    20 ns after the release's first fall of fclk, 100 ns
reset_measuring_high             in the high half of the fifth measured frame, 100 ns
reset_at_frame_end               50 ns after a fall of fclk, as the frame ends, 40 ns
reset_short_pulse                for 5 ns, shorter than a clk period
reset_twice                      twice, in a low and in a high half
reset_after_done                 after done, for 100 ns
reset_mid_pulse                  1 us after a rise of fclk, in a pulse, 100 ns
================================ ====================================================

reset_unknowns is the number of output bits that were ever x or z after the first assertion, sampled on every change of an output and at every falling clk edge.

Command
-------

``python3 -m biglum.logic [--cases FOLDER] [--out FOLDER]`` builds in $SIGNOFF_DIR, or in build/logic when run by hand. It fails with an error when iverilog or vvp is missing, a compile fails, a case file is missing, truncated or garbled, a testbench stops or runs longer than 600 s, a printed figure is missing or not a whole number, a testbench ran fewer cases than its files hold, the listed misses and their count disagree, or a testbench saw no rise of release.

============== ==================================================================
figure         meaning
============== ==================================================================
failures       failed checks of both testbenches
misses         cases held to a best code that end failed, too far from it or too late
frames         most frames from the release of rst_n to done, misses left out
code_err_lsb   largest abs(code - best) over the judged cases, misses left out
move_cycles    latest output change after a fall of fclk, in clk periods
reset_unknowns output bits seen x or z after reset in the reset test
releases       rises of release seen in both testbenches
============== ==================================================================

Results
-------

``signoff sim signoff/biglum.toml logic -j 1`` at commit a7a9742, on the committed cases of all four corners with Icarus 13.0, used 60 s of CPU and met logic_failures, logic_frames, logic_code_error and logic_reset_unknowns. ``python3 -m biglum.logic`` printed the same figures.

============== =====
figure         value
============== =====
failures       0
misses         1
frames         14
code_err_lsb   1
move_cycles    122
releases       4999
reset_unknowns 0
============== =====

Every draw of the four corners ended within 1 LSB of its best code, and every case matched the Python. Every release rose and fell on its clk edge in every frame of the 339 cases. The 14 frames come from cases with one repeated frame after a release of rst_n that missed a fall of fclk.

The one miss is wild_long00 of disturbed.txt, a 100 nA reading 40 % long in the first pair at code 16. It ends at code 14 against the best code 27, because its dN of 326 lies inside the window, clears the MSB and reaches the fit. The other long 100 nA readings put dN above 330 and are measured again, and the wild readings that their own window shows, the glitches and the single missing pulses all end at the Python's code within 1 LSB of the best code. In a first cut the repeated frame after a dN outside its window was the 400 nA one with the long 100 nA reading kept, so the repeat read the same dN and five of these cases ended failed (six misses in all).

The planted fault tests/faults/rise_count_twice.patch adds the rising-edge count twice in place of the rising and falling counts, as with a single synchroniser. On a patched copy at commit a7a9742, ``python3 -m biglum.logic`` printed failures = 2422, misses = 1, frames = 14, code_err_lsb = 1 and reset_unknowns = 0. The count sweep reads steps of 2 every 20 ns, and the results and traces of most cases differ from the Python's.

Six changes to the release logic were each run once with ``python3 -m biglum.logic`` on a copy at commit a7a9742 and not committed. Every failure they gave was a release check, and the calibration checks passed, since pw starts at release and the readings do not depend on when release comes:

=========================================================== ====================================
change                                                      result
=========================================================== ====================================
count of 27                                                 failures = 10005
armed by any low, also the reset value after rst_n          failures = 164
armed again by a low glitch in the high half                failures = 16
count not cleared by a low of fclk                          failures = 9320
release falling at the end of the frame, not at the fall    failures = 9988
release not cleared by reset                                failures = 21, reset_unknowns = 1
=========================================================== ====================================

The last one also failed nine checks of the outputs in and after reset, where release was x or high.

Failures and attempts
---------------------

The first run of the release checks failed both sweep cases with "release did not rise". The sweep ran its last frame to the rise of fclk and stopped 200 ns later, before release was due. Every case now ends at a fall of fclk, and a calibration case runs two frames after done, so that release is seen in a whole frame after it.

The first regeneration of disturbed.txt drew the new glitch cases and the high glitches before the wild and stuck cases, so those cases got other channels and wild_long00 was no longer a miss. The new cases are now drawn last, and every case that was in the file keeps its draws.

Design notes
------------

The Python copy was not changed in behaviour. calibration.frames takes the clk phase and counts frames exactly, from the third rising clk edge after the release, on which the fclk synchroniser first samples. Without the phase it takes any release within 100 ns of the fall of fclk as missing it.

Two readings differ between the logic and the Python, and no channel pulse reaches either. A pulse shorter than 20 ns that holds only a falling clk edge counts 1 in the Python, but the logic sees its end through the rising-edge synchroniser alone and takes it as no pulse. A pulse that ends less than one clk period before fclk falls is valid in the Python and can be taken as dark by the logic, when the pw and fclk synchronisers fall on the same edge. Every channel pulse is longer than t0 and ends microseconds before fclk falls.

vvp 13.0 crashed when an automatic task passed an element of a two-dimensional array to a task's output argument, so the testbench reads into a scalar and copies it. vvp 13.0 also gives a wrong $isunknown of a concatenation of variables. It read 1 for known values in a short test, and one build of the testbench then skipped every measured frame, so the testbench tests the steering for x by its parity. Icarus 12.0 refuses return and break in tasks, a string as the target of $fgets, and a forked automatic task, so the testbench does without them.
