Power-up run in co-simulation
=============================

``make cosim`` runs cosim/cosim.toml through ``signoff sim ... cosim --corner typ --schematic``. biglum/cosim.py builds biglum_cal with Verilator through ngspice's vlnggen script (cosim/biglum_cal_cosim.sv gives d_cosim one input and one output vector), and simulates the whole channel on its schematic at typ. The supply and reference ramp from 0 over 10 us, rst_n is released at 1 ms, clk and fclk come through kit inverters, the photodiode is dark while busy is high, and three frames at 250 nA follow done. The transient runs to 1.345 ms with a 20 ns step limit. The run records the final code, the frames from the release to done, Q from the last pulse pair at the kept code, t0_count, the three 250 nA widths and the CPU time.

Result
------

A short version (rst_n at 20 us from the DC operating point, a few frames) was used to bring the set-up up. The full run was started once, on rtl/biglum_cal.sv as it stood before the falling-edge count was held on the rising edge, which leaves every valid reading unchanged. It had used 3 h 8 min of CPU on one thread without reaching its end when the work stopped, so no code, frame count, Q or t0_count has been recorded from it. The digital events of the 50 MHz clock hold the step near the clk edges for the whole 1.345 ms, which makes the run far longer than the channel bench's 1 s of CPU per us. The run stays open in signoff/pending.
