Comparator
==========

The comparator ends the pulse when the integrator output crosses vth. It has the two-stage structure of the OTA without compensation. An NMOS input pair with a PMOS mirror load drives a PMOS common-source stage, whose NMOS load is a set of bias units on vbn. Its output goes high when inp rises above inn and drives the trip input of ctrl.

Design
------

With a ramp at the input, the delay has three parts. The first is a lag set by the time constants of the two stages, which is the same at every slope and joins t0. The second is the static trip point of the comparator and ctrl, measured from inn. An offset Vos adds Vos/s to the delay, so between 0.1 V/us and 0.4 V/us it adds 7.5 ns per mV. The third is a slope-dependent part of the lag that comes from the limited bandwidth of the first stage, whose output (first) swings from near vdd to the level that turns on the drive device. The second and third parts make up delay_slope_ns.

The bandwidth of the first stage is set by the gate and Miller capacitance of the drive device on first. The drive device is therefore a short (0.5 um) PMOS at gm/ID 8, and the second stage runs at only 30 uA, which keeps it at 8/0.5. The second stage is still far faster than the first, because out carries only the ctrl input and wiring. The input pair is long (2 um) and wide, which lowers its gate voltage, raises the tail and the input drain voltage, and gives the first stage a gain of about 22. The whole comparator has a DC gain of 470 to 500, and the first-stage pole lies at 19 MHz to 23 MHz over the corners.

The static trip point depends on how well the drive current matches the load current when first sits at the mirror voltage. The load takes 1.5 times a mirror current (30 uA against 20 uA) and the drive is 1.6 mirror devices. The ratio was set with 1/1 bias units, whose output conductance needed the extra 7 %. The 8/8 units that replaced them for matching barely depend on their drain voltage, so the trip point now sits 0.01 mV to 0.28 mV below inn over the corners, which takes up to 2.1 ns off the slope difference (7.5 ns per mV). delay_slope_ns stays between -0.30 ns and 1.76 ns.

================ ============ ========== =========================================
device           w/l (um)     current    purpose
================ ============ ========== =========================================
xinp, xinn       40/2, ng 8   20 uA      input pair, gm/ID 18
xmirror, xload   5/0.5, ng 5  20 uA      mirror load, gm/ID 8
xtail            64/8, ng 8   40 uA      eight 8/8 vbn units, 0.18 %
xdrive           8/0.5, ng 8  32 uA      second stage, eight mirror fingers
xsink            48/8, ng 6   30 uA      six 8/8 vbn units, 0.21 %
================ ============ ========== =========================================

The schematic carries wire load estimates of 3 fF on first, mirror and tail and 5 fF on out.

Delay tables
------------

sizing/delay.py (``make delay_tables``) ramps the comparator through vth in ngspice and writes sizing/tables/comparator_delay_CORNER.csv for typ, slow_cold and fast_hot. The tables are generated and are not edited by hand. Each run feeds the bias cell with a sink of tail/400, so the eight tail units and the six sink units scale together, and ramps inp through 1 kohm from 0.6 V to 0.72 V at 0.05, 0.1, 0.2, 0.3, 0.4 and 0.5 V/us, one frame a slope, with ctrl and its load in place. Each row gives the tail current, the slope, the delay from inp crossing inn to pw falling through vdd/2 and the delay to out rising through vdd/2. The five tail currents (20 uA to 60 uA) at three corners take about 3 minutes of CPU (188 s for ``python3 sizing/delay.py --jobs 2``, two runs at a time, 99 s of wall time), one thread a run.

The tail is sized from the slope term, the delay at 0.1 V/us less the delay at 0.4 V/us, which the pulse pair turns into an error of Q:

=========== ======= ========= ========
tail (uA)   typ     slow_cold fast_hot
=========== ======= ========= ========
20          1.85    2.82      1.24
30          1.03    2.12      0.25
40          0.55    1.71      -0.34
50          0.20    1.37      -0.74
60          -0.10   0.99      -1.05
=========== ======= ========= ========

40 uA keeps the slope term near a third of its 5 ns bound at slow_cold, where it is largest, and the slow_cold rows at 40 uA give 13.2 ns at 0.05 V/us against the 100 ns bound. Above 40 uA the gain is small against the current, because the sink grows with the tail and each further 10 uA of tail costs 17.5 uA. The 40 uA rows agree with the comparator bench within 0.06 ns.

Ports
-----

===== ========= ===============================================================
port  direction function
===== ========= ===============================================================
vdd   supply    1.14 V to 1.32 V
vss   supply    ground
inp   in        integrator output
inn   in        threshold, vth = 0.7 V
out   out       high when inp is above inn, drives the trip input of ctrl
vbn   in        gate line of the 5 uA NMOS unit from the bias cell
===== ========= ===============================================================

Results
-------

The bench comparator drives inp through 1 kohm from a source that ramps from 0.6 V to 0.72 V at 0.05, 0.1 and 0.4 V/us, one ramp in each of three frames. inn comes from a 0.7 V source through 1 kohm with 10 pF. The comparator is fed by the bias cell with a 100 nA sink on iin, out drives ctrl, pw drives a kit buffer and rst drives the reset switch. fclk passes two kit inverters, and the run starts from the DC operating point with fclk low. A delay runs from inp crossing inn to pw falling through vdd/2 (delay_*) and to out rising through vdd/2 (out_*). offset_mv is the static trip point of ctrl's trip input less 0.7 V, from a DC sweep of the same comparator with fclk low. tail_margin_mv is the least drain voltage above saturation (PSP vds less vdss) of the tail over inp from 0.35 V to 0.8 V. idd_ua is the comparator supply current with out high and idd_idle_ua with out low.

The figures come from the schematic with the kit's models and estimated wire loads (``signoff sim signoff/biglum.toml comparator --corner CORNER``).

=============== ======= ========= ======== ==================================
figure          typ     slow_cold fast_hot required
=============== ======= ========= ======== ==================================
delay_50_ns     11.27   13.23     9.94     under 100
delay_100_ns    10.88   11.79     10.83
delay_400_ns    10.29   10.04     11.13
delay_slope_ns  0.59    1.76      -0.30    -5 to 5
out_50_ns       10.16   11.02     9.54
out_slope_ns    0.26    1.00      -0.39
offset_mv       -0.132  -0.007    -0.281
tail_margin_mv  161     130       190      above 0 at 1.14 V
idd_ua          75.0    73.5      76.5     about 80, at most 100
idd_idle_ua     40.0    38.9      40.8
ctrl_ok         1       1         1        1
=============== ======= ========= ======== ==================================

The bench takes about 15 s of CPU at one corner, including signoff's own work.

The crossings that the specification's ranges allow were run with ``--at`` (for example ``signoff sim signoff/biglum.toml comparator --corner fast_hot --at vdd=1.14``). They stay within the bounds, with the most negative slope difference at fast_hot and low supply.

=================== ============== ============== ========= ============== ========
case                delay_50_ns    delay_slope_ns offset_mv tail_margin_mv idd_ua
=================== ============== ============== ========= ============== ========
fast_hot, 1.14 V    7.17           -1.53          -0.349    182            75.5
slow_cold, 1.32 V   13.22          1.81           0.013     136            74.7
typ, -20 C          11.83          1.06           -0.059    170            75.0
typ, 85 C           10.13          -0.25          -0.245    148            75.2
=================== ============== ============== ========= ============== ========

Mismatch
--------

30 seeded mismatch samples at typical (``signoff sim signoff/biglum.toml comparator --corner typ --samples 30 -j 2``) gave the spread below. The run took 752 s of CPU in all. In draw 2 the bench's crossing count found a second rise of inp over vth during the first ramp, so its delay_100_ns and delay_400_ns read 2006 ns and 1059 ns. That draw is left out of the table, and its cause was not followed up.

================= ======= ======= ======== =======
figure, 29 draws  mean    sigma   min      max
================= ======= ======= ======== =======
offset_mv         -0.434  1.39    -3.88    1.71
delay_slope_ns    -1.48   10.0    -26.9    14.5
delay_50_ns       4.66    27.4    -63.8    47.7
idd_ua            75.0    0.54    73.8     75.9
tail_margin_mv    160     0.89    159      162
unit_n_ua         4.978   0.038   4.878    5.063
unit_p_ua         4.968   0.068   4.801    5.091
================= ======= ======= ======== =======

In each of the 29 draws delay_slope_ns equals 7.5 ns/mV times offset_mv plus 0.98 ns to 3.14 ns (mean 1.77 ns, sigma 0.57 ns). The random offset therefore carries most of the spread of the slope difference, and most of it comes from the 5/0.5 mirror pair. An offset adds Cf Vos/I to every pulse, which has the form of Q/I, so it acts as a shift of Q by Cf Vos (1.4 fC sigma at 1 pF) rather than as a slope-dependent delay. The model carries the offset as its own term. The 5 ns bound on delay_slope_ns is met at the three corners without mismatch, and not by every mismatch draw.

With the first cut's 1/1 units the same run gave idd_ua 3.5 uA of sigma, offset_mv 1.21 mV and a remainder of 2.10 ns to 2.40 ns (sigma 0.064 ns) after the offset term. The 8/8 units cut the current spread sevenfold. The wider remainder has not been traced.

Design notes
------------

The attempts below at delay_slope_ns used the bench as it stood at the time (``signoff sim signoff/biglum.toml comparator --corner CORNER``).

===================================================================== ======= ========= ========
cell                                                                  typ     slow_cold fast_hot
===================================================================== ======= ========= ========
tail 20 uA, load 60 uA, pair 10/1, mirror 2/0.5, drive 6 mirrors      8.39
tail 50 uA, load 30 uA, pair 20/1, mirror 5/0.5, drive 1.25 mirrors   3.75    5.38      2.23
as above, drive 1.33 mirrors                                          0.39    2.47      -1.47
tail 40 uA, load 30 uA, pair 40/2, mirror 5/0.5, drive 1.6 mirrors    2.58    3.92      1.49
===================================================================== ======= ========= ========

The first cut missed by 3.4 ns at typ. A DC sweep and a set of ramps with the trip level moved to the static trip point, both run on scratch decks with ``ngspice -b`` outside the project, split its 8.4 ns into 4.4 ns of static offset (+0.59 mV) and about 4 ns from the first stage. The 12/0.5 drive device and its Miller capacitance held the first-stage time constant at about 18 ns. The fix was a smaller drive device and more current in the first stage.

The second cut missed at slow_cold by 0.38 ns. Raising the drive ratio to 1.33 moved its trip point down, but left delay_slope_ns at -1.47 ns and delay_50_ns at 0.11 ns at fast_hot. Both rows are a lone maximum, which a negative figure fails. The bench printed offset_mv of -0.138, 0.086 and -0.394 at typ, slow_cold and fast_hot, so the trip point moved 0.48 mV between slow_cold and fast_hot. A scratch operating point at the trip point showed that most of that motion came from the tail units, whose drain voltage fell to 0.29 V at slow_cold against 0.57 V on the load. The wider and longer input pair raises the tail and cuts the motion to 0.30 mV, at the price of about 0.7 ns more slope-dependent lag.

The first bench gave each slope its own comparator. Under mismatch the slope difference then mixed the offsets of two comparators and read 15.2 ns sigma, so the bench now runs the three ramps through one comparator in three frames. It gave 9.05 ns sigma, all of it from that comparator's offset.

The static fixture first held fclk high. The operating point at the start of each DC sweep then left the trip latch undecided, and the trip point of pw was not found. With fclk low the latch is held clear and its armed node follows the trip input, which is what the sweep measures.

The tail and sink units were redrawn from 1/1 to 8/8 for matching (see the bias cell's note). The first trim run with them read Q 1.3 % low at every code (251.40, 306.48 and 359.04 fC at typ against 254.56, 310.65 and 364.12 fC). Waveforms saved from that deck with ``ngspice -b`` outside the project showed vbn rising 18 mV as the comparator's out rose at the trip, because the 48/8 sink, in triode while out is low, couples out's swing into vbn. Through the bias cell's sink the kick reached vbp and moved the OTA's currents during the last 100 ns before the trip, which shortened the slow pulses by about 26 ns. In further scratch runs, 20 pF on vbn took back 60 % of the shift, a resistor in the gate of the bias cell's sink all of it, and a resistor in the comparator tail's gate none. The bias cell now low-passes its sink's gate through 486 kohm of rhigh, and the trim bench reads 254.40, 310.37 and 363.72 fC at typ on that deck. vbn still moves at each trip, after the decision, and the comparator's delays at its own bench moved by 0.3 ns or less with the filter.
