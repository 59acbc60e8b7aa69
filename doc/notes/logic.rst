Calibration logic bench
=======================

biglum_cal (rtl/biglum_cal.sv) is checked in Icarus by two self-checking testbenches, the logic bench and the reset test, which share benches/logic/channel.svh. Both play the channel around the logic from case files with integer picosecond edge times, and every expected value in a case comes from biglum.calibration, the Python copy of the search, on exactly the readings that the testbench applies. ``python3 -m biglum.logic`` compiles both with ``iverilog -g2012``, runs them with vvp and prints the four figures of the logic rows.

Testbench
---------

clk runs at 50 MHz and fclk at 50 kHz, low in the first half of each 20 us frame. Each case sets the clk phase and the time within the frame at which rst_n is released, and starts half a frame before its first fall of fclk with rst_n low, so a release just after that fall follows a real edge. pw rises with fclk. In a frame in which the logic steers exactly one of cal1 and cal4 while rst_n is high, the testbench reads trim and the steering at the rise of fclk and ends pw after the case's mean width for that code and current plus the noise value of that measurement. The n-th measured frame after a release takes the n-th noise value. In any other frame the input is dark, and pw falls 1 ns after fclk.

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

Checks
------

The logic bench judges every calibration case on these rules. A trace that differs counts once for each measured frame in failures, and any other broken rule once for the case.

================================ ================================================================
check                            rule
================================ ================================================================
done                             rises, and the outputs hold through the next fall of fclk
result                           trim and t0_count equal the Python's code and t0_count
trace                            the code, current and count of every measured frame equal the
                                 Python's, the count read from the logic's sum (dut.reading) at
                                 the end of the frame
measurements                     the number of measured frames equals the Python's
frames                           rising edges of fclk from the release of rst_n to done equal
                                 calibration.frames with the clk phase, and are at most 14
best code                        abs(code - best) at most 1, where best is the draw's best code
                                 (the straight-line cases: argmin of abs(Q(code) - 300 fC))
after done                       cal1, cal4 and busy low
outputs                          never x or z after the first reset
steering                         cal1 and cal4 never high together, and trim, cal1 and cal4
                                 change only while fclk is low
busy                             the complement of done
================================ ================================================================

The count sweep holds the R4 fix. One pulse a frame is lengthened by 1 ns a frame over 30 ns at a random clk phase, and the count read from dut.reading after each frame must equal the Python's, rise by exactly 1 at each step and step every 10 ns.

Cases
-----

tests/cases/logic.py writes the case files (``python3 -m tests.cases.logic``). Each file's first line names the command that wrote it.

=========== ===== ================================================================================
file        cases content
=========== ===== ================================================================================
draws.txt   200   draws of the channel with timing noise, random clk phase and random release
codes.txt   32    noise-free straight-line channels whose best code is each of 0 to 31
invalid.txt 10    pw dark in measurement 0, 5 and 11, stuck low in 0 and 10, stuck high in 0 and
                  7, a pulse between two clk edges in 0 and 3, and one holding only a rising clk
                  edge in 2
release.txt 48    rst_n released 1 ns to 100 ns before and after both edges of fclk, and at random
sweep.txt   2     the count sweep
reset.txt   6     calibrations that rst_n interrupts (reset test)
=========== ===== ================================================================================

A draw of draws.txt comes from the model (biglum/model.py) with the typical parameters in tests/cases/model_typ.json, which is the model.json that the cal bench writes at typ, copied unchanged by ``make logic_cases``. It gives the mean pulse width at each code for 100 nA and 400 nA, the rms noise of one pulse at each current (0.94 mV and 0.91 mV at the decision), Q at each code and the best code. The best code is that of a sweep of all 32 codes whose noise-free pair reading lies nearest 300 fC, as in the cal bench's code error. draws.txt is drawn with seed 1 and the generator's own seeds for noise and phases, and a test checks that the committed file equals a fresh one from model_typ.json.

The cases of invalid.txt break their readings on purpose, so their code is not held to the best code (best is written as -1). Every one of them must still match the Python exactly, which for a broken reading is trim 16, t0_count 255 and done after that measurement. The pulse that holds only a rising clk edge reads 1 and is a valid reading in both.

Reset test
----------

The reset test starts with rst_n, fclk and pw unknown. It asserts rst_n with clk running and fclk and pw still unknown, and every output must be known and at its reset value (cal1 and cal4 low, trim 16, busy high, done low, t0_count 0) 1 ps later and 400 ns later. Each case then releases rst_n in the high half of a frame and asserts it again at the listed times, and 1 ps after each assertion the outputs must be at their reset values. The calibration after the last release must complete with the Python's result, on the checks of the logic bench.

================================ ====================================================
case                             rst_n asserted
================================ ====================================================
reset_waiting                    20 ns after the release's first fall of fclk, 100 ns
reset_measuring_high             in the high half of the fifth measured frame, 100 ns
reset_at_frame_end               50 ns after a fall of fclk, as the frame ends, 40 ns
reset_short_pulse                for 5 ns, shorter than a clk period
reset_twice                      twice, in a low and in a high half
reset_after_done                 after done, for 100 ns
================================ ====================================================

reset_unknowns is the number of output bits that were ever x or z after the first assertion, sampled on every change of an output and at every falling clk edge.

Command
-------

``python3 -m biglum.logic [--cases FOLDER] [--out FOLDER]`` builds in $SIGNOFF_DIR, or in build/logic when run by hand. It fails with an error when iverilog or vvp is missing, a compile fails, a case file is missing, truncated or garbled, a testbench stops or runs longer than 600 s, a printed figure is missing or not a whole number, or a testbench ran fewer cases than its files hold.

============== ==================================================================
figure         meaning
============== ==================================================================
failures       failed checks of both testbenches
frames         most frames from the release of rst_n to done
code_err_lsb   largest abs(code - best) over the judged cases
reset_unknowns output bits seen x or z after reset in the reset test
============== ==================================================================

Results
-------

``python3 -m biglum.logic`` on the committed cases, with the model's draws and with the falling-edge count held on the rising edge (below), with Icarus 13.0, used 23 s of CPU:

============== =====
figure         value
============== =====
failures       0
frames         13
code_err_lsb   1
reset_unknowns 0
============== =====

A first run on straight-line stand-in draws, before the model existed, gave the same four figures, also through ``signoff sim signoff/biglum.toml logic``, and with Icarus 12.0 (/usr/bin).

The planted fault tests/faults/rise_count_twice.patch adds the rising-edge count twice in place of the rising and falling counts, as with a single synchroniser. On a patched copy with the model's draws, ``python3 -m biglum.logic`` printed failures = 1925, frames = 13, code_err_lsb = 1 and reset_unknowns = 0. The count sweep reads steps of 2 every 20 ns, and the results and traces of most cases differ from the Python's.

Design notes
------------

The logic and its Python copy agreed on every case, and neither was changed in behaviour. calibration.frames bounded the frame count by taking any release within 100 ns of the fall of fclk as missing it. It now also takes the clk phase and then counts exactly, from the third rising clk edge after the release, on which the fclk synchroniser first samples. Without the phase it keeps the bound.

Two readings differ between the logic and the Python, and no channel pulse reaches either. A pulse shorter than 20 ns that holds only a falling clk edge counts 1 in the Python, but the logic sees its end through the rising-edge synchroniser alone and takes it as no pulse. A pulse that ends less than one clk period before fclk falls is valid in the Python and can be taken as dark by the logic, when the pw and fclk synchronisers fall on the same edge. Every channel pulse is longer than t0 and ends microseconds before fclk falls.

vvp 13.0 crashed when an automatic task passed an element of a two-dimensional array to a task's output argument, so the testbench reads into a scalar and copies it. Icarus 12.0 refuses return and break in tasks, a string as the target of $fgets, and a forked automatic task, so the testbench does without them.

The stock flow first missed setup by 0.86 ns at the slow corner (doc/notes/flow.rst). The paths ran from the falling-edge count through the sum, the nearer-code choice and the t0 product into rising-edge registers, which left half a period. The falling-edge count is now held in a rising-edge register, and the sum reads the held copy. Whenever a reading is valid the count stopped at least 30 ns before the frame ends, so the reading is unchanged, and every case still matches the Python exactly.
