Power-up run in co-simulation
=============================

``make cosim`` runs ``signoff sim cosim/cosim.toml cosim --corner typ --schematic -j 1 --out build/cosim``, and fails when the run fails. The bench command, biglum/cosim.py, builds biglum_cal with Verilator through ngspice's vlnggen script and simulates the whole channel on its schematic at typ with the logic in d_cosim. cosim/biglum_cal_cosim.sv gives d_cosim one input vector and one output vector, because vlnggen reorders the ports of the top module. ``make cosim RESET_RELEASE=1e-3`` releases rst_n at 1 ms and writes build/cosim_1e-3. The run is not part of CI.

Set-up
------

The supply, VCM, Vth and the 100 nA reference ramp from 0 over 10 us, as in the start-up bench. The transient uses the options of cosim/cosim.toml (gear, reltol 1e-4), a 20 ns step limit, and stops a quarter frame after 17 frames from the release.

================== ==========================================================================================
signal             source
================== ==========================================================================================
fclk               50 kHz pulse through two kit inverters, to the channel and, through an adc bridge, the logic
clk                50 MHz d_source with exact edges into d_cosim alone, from one frame before the release
rst_n              d_source, low until the release (release in cosim/cosim.toml, 250 us)
pw                 to the logic through the kit buffer load and an adc bridge
release            the logic's own output, a dac bridge straight onto the pin, 188.6 ps rise and 107.6 ps fall
cal1, cal4, trim   dac bridges straight onto the pins, 42.5 ps rise and 35.6 ps fall
photodiode         dark until done, then 250 nA from the done output
================== ==========================================================================================

The count clock drives no analog block, so it reaches d_cosim as a digital source. As an analog waveform through kit inverters it cost some 50 time points a period, and an earlier full run in that form used 3 h 8 min of CPU without reaching its end.

The release of rst_n at 250 us is about 1.5 times the slowest settling of the start-up bench (163.5 us at slow_cold, 110.8 us at typ). It lies 2.3 ns before a rise of fclk at the logic, so the logic waits half a frame for the first fall, and gives no release in that frame. Until the logic's first release the channel stays in reset.

The bridge edges are the 10-90 % times of sg13g2_buf_1 at the pins, divided by 0.8 for a linear ramp. ``signoff sim cosim/cosim.toml buffer_edges --corner typ --schematic -j 1`` (cosim/buffer_edges.sp, every pin both ways from a kit buffer) read at most 34.0 ps rising (trim0) and 28.5 ps falling (trim0) at the steering and trim pins. At commit a7a9742 it read 150.9 ps rising and 86.1 ps falling at the release pin, which carries the gates of the reset switch and ctrl, so release has a bridge of its own.

Checks and figures
------------------

The run fails when ngspice exits with a non-zero status, or prints on stdout or stderr a line that begins with "error" or holds "timestep too small". It also fails when done never rises, busy is high at done, failed is high or unknown at any time after the release, the kept code has no 100 nA and 400 nA pair, a pulse that is read ended without a comparator trip, fewer than three 250 nA pulses follow done with the steering off and the code held, or a pw pulse starts more than 5 ns after the last rise of the logic's release (or with none before it).

=================== ==================================================================================
figure              meaning
=================== ==================================================================================
cal_code            trim when done rises
cal_frames          rises of fclk from the release of rst_n to done, as the logic bench counts them
t0_count            t0_count when done rises
failed              1 when failed is high at done or at any time after the release
done_us             time of the rise of done
pw1_us, pw4_us      the last 100 nA and 400 nA widths at the kept code
q_fc, t0_us         Q and t0 from that pair
pw250_N_us          the three widths at 250 nA after done
pw_after_release_ns longest time from a rise of release at the logic to the rise of pw
build_cpu_s         CPU time of the Verilator build
cpu_s               CPU time of ngspice
=================== ==================================================================================

Result
------

``make cosim`` at commit 1ab0ebc, with the logic's release driving the channel, the 11 um cancelling PMOS in the reset switch and 68 fixed Cf units, reached its end in 229 s of ngspice CPU and 10.6 s for the Verilator build. ``make cosim RESET_RELEASE=1e-3`` at the same commit released rst_n at 1 ms and ended with the same code, widths and t0_count, 760 us later.

===================== ========== =============================
figure                make cosim make cosim RESET_RELEASE=1e-3
===================== ========== =============================
reset_release (us)    250        1000
cal_code              15         15
cal_frames            13         13
t0_count              22         22
failed                0          0
done_us               502.35     1262.3
pw1_us                3.2142     3.2142
pw4_us                0.97153    0.97153
q_fc                  299.02     299.02
t0_us                 0.2240     0.2240
pw250_1_us            1.4203     1.4203
pw250_2_us            1.4203     1.4203
pw250_3_us            1.4203     1.4203
pw_after_release_ns   0.22       0.22
cpu_s                 229        393
===================== ========== =============================

Every pw pulse started 0.22 ns after the rise of release at the logic. The kept code fell from 17 to 15 with the two fixed units added, about 2 LSB of 3.6 fC each. At commit c72ccd3, with 66 fixed units, the same runs kept code 17 with Q 299.02 fC, t0_count 22 and 250 nA widths of 1.4200 us, and the SAR pairs were measured at codes 16, 24, 20, 18 and 17. The SAR codes of the run at 1ab0ebc were not printed. t0 fell from 0.720 us to 0.224 us when release moved to the logic, because PW no longer holds the analog release delay, and the 250 nA width fell by about the same 0.50 us.

Stop on a steering edge
-----------------------

``make cosim`` at commit a7a9742, with the logic's release driving the channel, failed. ngspice stopped at 260.106 us with "Timestep too small; time = 0.000260106, timestep = 2.5e-20: trouble with node vcm" after 80 s of CPU, on the rise of cal1 that starts the first 100 nA frame, so the run printed no calibration figures. The logic had done what it should up to there: rst_n released at 250 us, no release in that frame, and cal1 and trim 16 set 104 ns after the fall of fclk.

A shortened copy of the deck (rst_n released at 50 us, from the DC operating point, stopped at 60.3 us) stopped on the same edge at 60.106 us in 22 s of CPU, and each change below was run once on it:

========================================================================= ==================
change                                                                    result
========================================================================= ==================
none                                                                      stops at 60.106 us
release held at 0 by a voltage source in place of its bridge              stops
release through the steering bridge's model                               stops
release from a pulse source 600 ns after every rise of fclk               passes
steering bridges with 50 ps rise and 40 ps fall                           stops
steering bridges with 35 ps rise and 30 ps fall                           passes
steering bridges with 200 ps edges                                        passes
d_cosim output delay of 1.3 ns in place of 1 ns                           passes
clk 0.37 ns later                                                         passes
========================================================================= ==================

The stop is numerical. It hangs on sub-nanosecond timing of the steering edge and on the state of the channel, which now stays in reset through the frame that waits for the first fall, and not on the release bridge. No device behind it was found. The earlier runs below stopped on steering edges in the same way before their bridges were changed.

With the cancelling PMOS at 11 um, as the switch bench sized it for the sharp release edge, the shortened copy with the 1 ns delay ran through its end in 18 s, and so did ``make cosim`` (above). Nothing else changed, so the stop depends on the state of the channel at that edge to a degree that no device explains, and it may come back after another change of the channel. The run fails on it, as it did here.

Before the PMOS change, the whole run was made once outside ``make cosim``, on a copy of build/cosim's deck with the d_cosim output delay at 1.3 ns, and reached its end in 281 s of ngspice CPU. The figures below come from its records through biglum.cosim's own functions. Its wrdata file held time points under 0.1 ps apart that the default 10 digits printed as one time, which the waveform reader rightly refuses, so the records were read with the repeated times dropped. biglum/cosim.py now sets numdgt to 15 before wrdata.

===================== ==========
figure                1.3 ns run
===================== ==========
reset_release (us)    250
cal_code              17
cal_frames            13
t0_count              22
failed                0
done_us               502.39
pw1_us                3.2079
pw4_us                0.96980
q_fc                  298.42
t0_us                 0.2238
pw250_1_us            1.4176
pw250_2_us            1.4176
pw250_3_us            1.4176
pw_after_release_ns   0.22
cpu_s                 281
===================== ==========

The pairs were those of ``make cosim`` above. Every pw pulse started 0.22 ns after the rise of release at the logic, which came 584.0 ns after the rise of fclk at the logic (the first clk edge 2.7 ns after it, 29 clk periods and the 1.3 ns output delay). t0 fell from 0.720 us to 0.224 us, because PW no longer holds the analog release delay, and the 250 nA width fell by the same 0.50 us.

Before release
--------------

Both runs below were made on the same set-up at commit e57c1c5, whose RTL repeated the 400 nA frame after a dN outside its window. ``make cosim`` was run once more at commit 96ff29d, where that frame is the 100 nA one, and printed the same figures as the first column with 171.0 s of ngspice CPU and 6.5 s for the Verilator build. No reading was rejected in any of these runs, so the change is not exercised here. After the wrapper's trip check moved into biglum/fit.py, ``make cosim`` at commit f971ea3 printed the same figures again, with 218 s of ngspice CPU on a machine loaded by a CI run.

=================== ============ =======================
figure              make cosim   make cosim RESET_RELEASE=1e-3
=================== ============ =======================
reset_release (us)  250          1000
cal_code            17           17
cal_frames          13           13
t0_count            72           72
failed              0            0
done_us             502.39       1262.4
pw1_us              3.7124       3.7124
pw4_us              1.4682       1.4682
q_fc                299.23       299.23
t0_us               0.72014      0.72016
pw250_1_us          1.9172       1.9172
pw250_2_us          1.9172       1.9172
pw250_3_us          1.9172       1.9172
build_cpu_s         7.4          7.2
cpu_s               190.5        379.8
simulated (us)      595          1345
=================== ============ =======================

In the run at 250 us the five SAR pairs were measured at codes 16, 24, 20, 18 and 17 (295.7, 324.2, 309.9, 302.8 and 299.2 fC from each pair), the fitted line gave code 17, and the sixth pair at 17 was kept, in 12 measured frames after the frame that waits for the first fall of fclk. ngspice used 0.32 s of CPU per simulated us over the whole run, and printed no error or time-step warning on either stream.

With the release at 1 ms, which falls 2.2 ns before a fall of fclk, the logic misses that fall and waits for the next one. It measured the same codes with the same widths, so the code, frames, t0_count, Q and the widths match the run at 250 us. ngspice used 0.28 s of CPU per simulated us. Taken together, the two runs give about 0.25 s per us before the count clock starts and 0.36 s per us after it, so the analog channel, not the count clock, takes most of the CPU.

Failures and attempts
---------------------

``make cosim`` at commit a7a9742 stopped with a time step too small on the first rise of cal1, at 260.106 us. The cause is numerical and no device behind it was found (Stop on a steering edge). A run with the d_cosim output delay at 1.3 ns passed the edge and reached its end. With the cancelling PMOS at 11 um, sized for the release edge, ``make cosim`` passed with the committed 1 ns delay, and no workaround is committed.

That run's wrdata file printed two time points under 0.1 ps apart as one time, because wrdata writes 10 digits by default. biglum/cosim.py now sets numdgt to 15 before wrdata.

The first ``make cosim`` at typ on this RTL (commit 264e471) fed the bridges with 0.1 ns edges into kit buffers in front of the pins. ngspice stopped at 320.106 us with "Timestep too small; trouble with node vcm", on the fall of cal1 and rise of cal4 that start the second 400 nA frame, after 103 s of CPU. The same deck with the bridges straight onto the pins at the buffer's edges passed that edge, and that is the set-up above.

A run with the release at 1 ms on the RTL before the fitted line and the failed output (commit 73608a4, bridges into kit buffers) reached done with code 17, t0_count 72, Q 299.23 fC and three 250 nA widths of 1.9172 us in 393 s of CPU.
