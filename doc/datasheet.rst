BIGLUM datasheet
================

BIGLUM converts the photocurrent of a PPG photodiode into a digital pulse whose width is PW = Q/I + t0, on IHP SG13G2 with sg13_lv devices. A capacitive TIA integrates the current on a trimmed feedback capacitor Cf from VCM, and a comparator ends the pulse when the integrator output reaches Vth, so Q = Cf (Vth - VCM). At power-up the calibration logic biglum_cal steers 100 nA and then 400 nA from an on-chip reference mirror into the input, counts both widths in 10 ns steps, and trims Cf by a SAR search until Q is 300 fC. The difference of the two widths removes t0 from each reading, and the logic stores t0 for the downstream counter.

Ports
-----

The analog channel (cells/biglum.spice):

======== ====== =================================================================================
port     dir    function
======== ====== =================================================================================
vdd, vss supply 1.14 V to 1.32 V
in       in     photodiode cathode node, held at VCM by the integrator
vcm      in     integrator reference, 0.4 V
vth      in     comparator threshold, 0.7 V
iref     in     reference current, 100 nA into the mirror
fclk     in     frame clock, 50 kHz, divided from clk, low half resets the channel
release  in     from biglum_cal, rising edge opens the trailing switch devices and starts a pulse
cal1     in     steer the 1x mirror output (100 nA) into in
cal4     in     steer the 4x mirror output (400 nA) into in
trim0-4  in     trim code of Cf, trim4 the most significant bit
pw       out    the pulse, high from the rise of release to the comparator trip or the fall of fclk
======== ====== =================================================================================

The calibration logic (rtl/biglum_cal.sv, synthesised to sg13g2_stdcell):

============== ===== ==========================================================================
port           dir   function
============== ===== ==========================================================================
clk            in    count clock, 50 MHz
rst_n          in    asynchronous reset, low active, its release synchronised inside
fclk           in    frame clock, through a two-flop synchroniser
pw             in    the channel's pulse, through one synchroniser on each clk edge
release        out   high from 28 clk cycles after the synchronised rise of fclk until 3 cycles after its fall, low in reset
cal1, cal4     out   mirror steering, change only while fclk is low
trim[4:0]      out   trim code, 16 from reset until calibration ends
busy           out   high from reset until done, the LED must stay off
done           out   calibration finished, trim and t0_count valid
t0_count[7:0]  out   t0 in 10 ns steps, 0 to 254, or 255 when calibration failed
failed         out   with done, calibration failed: trim is 16 and t0_count 255
============== ===== ==========================================================================

Operation
---------

A frame is one period of fclk. While fclk is low the reset switch holds the integrator output at VCM and the steering and trim may change. The rise of fclk opens the switch's main device, and the boosted reset loop takes its charge back through the trailing devices. biglum_cal raises release 28 clk cycles (560 ns) after its synchronised rise of fclk, 30 cycles after the rise of fclk itself, which opens the trailing devices and raises pw, and the output ramps at I/Cf from that edge. biglum_cal runs from clk for as long as the channel runs, because it times release in every frame, and its power is not in the power figure. The comparator trip ends pw and closes the switch. The fall of fclk clears the trip latch, so the longest pulse is half a frame (10 us). The 50 nA pulse at code 16 is 6.47 us at typ (linearity bench).

Start-up and calibration
------------------------

1. The supply and the 100 nA reference come up. The mirror's follower charges the gate line, and the reference and bias lines settle within startup_settling (table below). rst_n must be released after that, with margin; 250 us covers every corner.
2. While rst_n is low, busy is high, done and failed low, trim 16 and both steering outputs low.
3. After the release the logic waits for a fall of fclk, then measures one frame with cal1 and one with cal4 at each trial code of a five-step SAR search, starting at code 16. A bit is kept when dN = N1 - N4 is at most 225 half periods, which is Q (1/100 nA - 1/400 nA) at 300 fC.
4. A least-squares line dN = a + b code through the five readings gives the code where dN is 225, rounded and clamped to 0 to 31. One pair is measured at that code, and t0_count = (4 N4 - N1)/3 comes from it.
5. The line is fitted again through all six readings, and its nearest code is kept.
6. done rises at the end of the twelfth measured frame, 12 or 13 frames after the release depending on its phase, and busy falls. A repeated frame (below) adds one, so calibration ends within 14 frames.

The logic keeps the running sums of the code, its square, dN and code times dN. One adder forms the products by shift and add and the quotients by a restoring divide while fclk is low, so there is no multiplier and no parallel divider.

The LED and any other current into the input node must stay off while busy is high. A measured frame gives no valid reading when pw has no end before fclk falls (a dark or disconnected input node), when there is no pulse at all (a stuck comparator), when fclk glitches low or pw rises twice within the frame, or when a reading lies outside its window:

==================== ================================
reading              valid, in half periods of clk
==================== ================================
N1, 100 nA           200 to 700
N4, 400 nA           50 to 300
dN = N1 - N4         150 to 330
==================== ================================

No code at any corner gives a dN outside its window. The frame without a valid reading is measured once more at the same code and current with the sums kept (for a dN outside its window, the 100 nA frame, which is four times as long and so the likelier to be disturbed), so a single disturbance costs one frame and calibration still ends within 14. A second invalid reading ends calibration with failed high, trim 16, t0_count 255 and done high.

Operating conditions
--------------------

========================================== ======================================================
condition                                  value
========================================== ======================================================
supply                                     1.14 V to 1.32 V
temperature                                -20 C to 85 C
photocurrent                               50 nA to 500 nA
photodiode capacitance                     28 pF
VCM, Vth                                   0.4 V, 0.7 V
reference current                          100 nA, source impedance at least 10 Gohm
frame clock, count clock                   50 kHz, 50 MHz
dark and ambient current in calibration    at most 1.2 nA (below)
========================================== ======================================================

The VCM source's noise reaches the decision exactly as the OTA's input noise does, 28 to 29 times over. The decision-noise figures below include a VCM source of 1 kohm with 10 pF (4.1 nV/sqrt(Hz) at 27 C, 4.5 nV/sqrt(Hz) at 85 C), and a VCM source must be no noisier than that, with no flicker noise of its own above 1 kHz. Vth enters the decision once. The benches drive it through 1 kohm with 10 pF (20 uV rms), and a Vth source of up to 0.1 mV rms adds under 1 % to the decision noise.

Dark and ambient current
------------------------

A current Ia on the input node during calibration adds to both steered currents, so the pair reads Q low by about 1.25 Ia/100 nA and the calibration picks a code with Q that much high. The cal bench sweeps Ia in the model in 0.1 nA steps over the same 1000 draws and finds the largest Ia for which every draw still calibrates within 3 % of 300 fC (ambient_limit_na). The channel's own leakage (input_leakage) is already in the model. Calibration holds 3 % for dark plus ambient current up to 1.2 nA. The four corners give 1.4, 1.3, 1.5 and 1.6 nA at typ, slow_cold, slow_hot and fast_hot (results table), and the crossing of slow transistors at -20 C with the 1.32 V supply gave 1.2 nA with 66 fixed Cf units (``make crossings``) and 1.3 nA with the present 68 (the cal bench alone at that crossing, doc/notes/channel.rst). The limit stays at the lower figure, because the other crossings were not run again. The plan's 0.3 nA budget therefore leaves a factor of four.

Results
-------

Every figure comes from the signoff run of ``make test`` in ``.ci/run`` on a clean clone at commit 1ab0ebc, at typ, slow_cold, slow_hot and fast_hot. The source column says what gives it: the model with its parameters from that corner's transistor runs, the extracted core with the other blocks as schematics (ext.), the schematics alone (sch.), or the logic.

=================================================================== ================ ======== ========= ======== ======== ==========
figure                                                              limit            typ      slow_cold slow_hot fast_hot source
=================================================================== ================ ======== ========= ======== ======== ==========
calibrated Q, least of 1000 draws (fC)                              at least 291     295.9    294.4     295.1    295.5    model
calibrated Q, greatest of 1000 draws (fC)                           at most 309      303.3    303.6     303.8    303.3    model
calibration frames, most                                            at most 14       13       13        13       13       model
code from the best of a sweep (LSB)                                 at most 1        1        1         1        1        model
draws whose calibration failed                                      0                0        0         0        0        model
Q at the model's code (fC)                                          291 to 309       298.1    302.0     298.3    300.3    ext.
model PW against transistors at 100 nA (%)                          -2 to 2          0.11     0.05      0.05     0.02     model, ext.
dark and ambient current for 3 % (nA)                                                1.4      1.3       1.5      1.6      model
Q at code 0 (fC)                                                    at most 285      254.5    277.8     278.4    231.5    ext.
Q at code 31 (fC)                                                   at least 315     368.2    402.8     402.4    333.9    ext.
Q at code 16, untrimmed (fC)                                                         312.6    341.9     341.7    283.6    ext.
Q at code 0, core's schematic (fC)                                  at most 285      246.2    269.4     270.2    223.4    sch.
Q at code 31, core's schematic (fC)                                 at least 315     356.2    390.7     390.5    322.0    sch.
Q at code 31, core's schematic, fast_hot at -20 C (fC)              at least 315                                 321.6    sch.
untrimmed spread at code 16 (sigma/mean)                                             0.0028   0.0030                      ext., 10 draws
fit residual, 50 nA to 500 nA (% of PW)                             at most 1.5      0.14     0.09      0.20     0.24     ext.
t0 (us)                                                             at most 1        0.217    0.201     0.253    0.233    ext.
t0 drift with temperature (ns/C)                                    at most 1.0      0.46     0.52      0.52     0.46     ext.
t0 drift with supply (ns/mV)                                        at most 0.1      0.021    0.020     0.064    0.012    ext.
PW at 250 nA, code 16 (us)                                          1.164 to 2.236   1.469                                ext.
power of the analog channel at 250 nA, biglum_cal not included (uW) at most 770      602.3                                ext.
OTA phase margin in reset (deg)                                     at least 55      72.7     91.6      76.8     67.7     ext.
OTA bandwidth in integration (MHz)                                  at least 15      21.8     21.7      17.2     21.9     sch.
six loop time constants before release (ns)                         at most 560      399      403       513      392      sch.
release charge on the input node (fC)                               at most 3        0.03     0.18      0.06     0.21     sch.
decision noise, estimate (mV)                                       at most 0.8      0.93     0.80      0.95     1.10     ext., unmet
timing noise at 50 nA, estimate (% of PW)                           stretch 0.3      0.32     0.27      0.32     0.37     ext., unmet
input node leakage (pA)                                             at most 300      60.1     18.4      40.6     228.5    sch.
start-up settling (us)                                              at most 1000     110.8    163.5     133.5    125.1    ext.
mirror 1x and 4x ratio sigma, 100 draws                             at most 0.003    0.0016,                              sch.
                                                                                     0.0012
logic failures, frames, code error (LSB)                            0, 14, 1         0, 14, 1                             logic
reset unknowns                                                      0                0                                    logic
flow violations                                                     0                0                                    logic
setup slack, 5 % derate (ns)                                        at least 0       8.64                                 logic
hold slack, 5 % derate (ns)                                         at least 0       0.10                                 logic
=================================================================== ================ ======== ========= ======== ======== ==========

The decision noise misses its row at every corner and stays listed in signoff/pending with its reason (doc/notes/ota.rst). Calibrated Q holds 3 % in every draw at every corner, and every draw ends within 1 LSB of its best code. The logic bench's 14 frames come from cases with one repeated frame after a release of rst_n that missed a fall of fclk. Its one listed miss, a 100 nA reading 40 % long whose dN stays inside its window, is described in doc/notes/logic.rst.

Drift after calibration
-----------------------

t0_count is stored once, and a system reads the current back as 300 fC / (PW - t0). t0 is the OTA's lag and the comparator's delay, and it holds no release delay, because pw starts at the release that the logic times in clk cycles. fclk must be divided from clk, so that release and the start of pw fall on the clk grid at one phase in calibration and in use. The drift bench measures pulse pairs at code 16 at each corner, at a temperature 10 C nearer 27 C and at a supply 30 mV nearer 1.2 V (doc/notes/drift.rst).

================================= ======== ========= ======== ========
drift                             typ      slow_cold slow_hot fast_hot
================================= ======== ========= ======== ========
t0 with temperature (ns/C)        +0.46    +0.52     +0.52    +0.46
t0 with supply (ns/mV)            -0.021   -0.020    -0.064   -0.012
Q with temperature (%/C)          +0.0007  -0.0003   -0.0013  +0.0021
================================= ======== ========= ======== ========

At 500 nA, Q/I is 600 ns, so each ns of t0 error is 0.17 % of the current read back, and 1 % is 6 ns. At the largest temperature drift, 0.52 ns/C at slow_hot, that is 11 C, so a system that must read the current back within 1 % at 500 nA recalibrates after the temperature has moved 10 C from the calibration. The supply may move about 90 mV at slow_hot (0.064 ns/mV) for the same 6 ns. Q moves under 0.03 % over 10 C and needs no recalibration of its own.

Curves
------

.. image:: pw_current.png

PW against input current at the four corners, with the residual of the fit PW = Q/I + t0 (linearity bench, extracted core, trim code 16).

.. image:: q_code.png

Q against trim code at the four corners: the model's Q per code and the cal bench's pulse pairs at codes 0, 15, 16 and 31 (extracted core) that it follows, with the distance from the straight line between codes 0 and 31 below.

.. image:: calibrated_q.png

Calibrated Q of the 1000 draws of the model at each corner.

.. image:: core_layout.png

The integrator core (ota, reset_switch and cf_array), 471.1 um by 349.5 um, drawn by layout/core.py.

.. image:: biglum_cal_routed.png

biglum_cal routed by the stock OpenROAD flow on sg13g2_stdcell.

Inputs outside the range
------------------------

One transistor run at typ (``make range``, extracted core, trim code 16, with the release 30 clk periods after each rise of fclk) applies 250 nA, then each input below for one frame followed by a frame at 250 nA. The run at commit 1ab0ebc gives the figures below, and its 250 nA frame reads 1.4687 us.

=========== ========== ========================================================
input       PW (us)    next frame at 250 nA, against the first
=========== ========== ========================================================
0 nA        9.40       +0.00003 %
10 nA       9.40       +0.00002 %
2 uA        0.329      +0.00011 %
10 uA       0.131      -0.00001 %
=========== ========== ========================================================

Below about 34 nA (313 fC over the 9.2 us that the half frame leaves after the release and t0) the comparator does not trip, and pw ends with the fall of fclk, 9.4 us after the release, the reading of a dark input. Above 500 nA PW keeps falling, to 0.13 us at 10 uA, which is below the fitted t0 because the comparator and the OTA's lag respond faster to a steeper ramp. In every case the next frame is normal, because the fall of fclk clears the trip latch and closes the reset switch.

Power-up run in co-simulation
-----------------------------

``make cosim`` simulates the power-up calibration with biglum_cal in Verilator through d_cosim, on the schematic at typ, from the supply ramp and the release of rst_n at 250 us to done and three frames at 250 nA, with the logic's release, steering and trim outputs driving the channel through bridges (doc/notes/cosim.rst). The run at commit 1ab0ebc used 229 s of CPU for ngspice on one thread and 10.6 s for the Verilator build, and ended as follows.

==================== ==========================
figure               result
==================== ==========================
kept code            15
frames to done       13
Q at the kept code   299.02 fC
t0_count             22
failed               0
PW at 250 nA         1.4203 us in three frames
pw after release     0.22 ns
==================== ==========================

The release of rst_n at 250 us follows the start-up bench's settling with margin, as the sequence above asks. With rst_n released at 1 ms (``make cosim RESET_RELEASE=1e-3``) the run ended with the same figures. Before release moved to the logic, the same run ended at code 17 in 13 frames with Q 299.23 fC and t0_count 72 (commit 96ff29d). t0_count fell from 72 to 22 because PW no longer holds the analog release delay. At commit a7a9742, with the 10 um cancelling PMOS, the run stopped with a time step too small on the first steering edge, a numerical stop that no device behind it explained (doc/notes/cosim.rst).
