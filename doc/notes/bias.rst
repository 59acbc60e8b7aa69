Bias cell
=========

The bias cell turns the 100 nA that the mirror sinks from iin into the two gate lines of the channel. vbn is the gate of a diode-connected NMOS unit (8/8) carrying 5 uA, and vbp the gate of a diode-connected PMOS diode of eight 4/1 units carrying 40 uA. A current source in another block is a number of copies of the unit on the same line: the OTA draws 4/1 fingers from vbp, and the comparator 8/8 fingers from vbn. The cell has no self-biased loop, so it needs no start-up circuit and follows the mirror's reference line from power-up.

Design
------

The 100 nA flows through a PMOS reference of four 2/8 segments in series (an effective 2/32, 64 um2, gm/ID about 10). A single 25.3/8 device in twelve fingers (200 um2) copies it 1:50 into 5 uA, which flows through an NMOS replica cascode (10/1) into the NMOS unit and sets vbn. The PMOS diode is fed by a sink of eight NMOS units under a second cascode of eight times the replica's width, which holds the sink's drain at the NMOS unit's own drain voltage. The sink takes its gate from vbn through 486 kohm of rhigh, a low-pass of 1.7 us with its own 3.6 pF of gate capacitance, so that the kick that the comparator puts on vbn at each trip does not reach vbp. The cell draws 44.8 uA to 44.9 uA.

Every current that another block draws from vbp or vbn carries the mismatch of each device on its way from iin. The table gives each device's current sigma from the kit's coefficients (sigma(VT) 3.9 mV um and sigma(beta) 0.5 % um for NMOS, 2.2 mV um and 0.33 % um for PMOS) at the gm/ID of the gm/ID tables, at typ. slow_cold raises gm/ID, and with it each figure, by about a tenth.

================== ============ ========= ======== ===============================
device             w/l (um)     area um2  sigma    purpose
================== ============ ========= ======== ===============================
xreference1 to 4   2/8 each     64        0.27 %   reference, 100 nA, in series
xcopy              25.3/8, ng12 200       0.15 %   1:50 copy, 5 uA
xcascode_top       10/1, ng 2                      replica cascode, diode connected
xnunit             8/8          64        0.52 %   NMOS unit, vbn, 5 uA
xcascode_sink      80/1, ng 16                     cascode of the sink
xsink              64/8, ng 8   512       0.18 %   eight NMOS units, 40 uA
xfilter            0.5/150                         rhigh, 486 kohm, sink gate
xpunit             32/1, ng 8   32        0.41 %   eight PMOS units, vbp, 40 uA
================== ============ ========= ======== ===============================

================================ ========= ======== ======================
current                          area um2  own      in all
================================ ========= ======== ======================
OTA tail, 28 units on vbp        112       0.22 %   0.77 %
OTA second-stage load, 52 units  208       0.16 %   0.75 %
comparator tail, 8 units on vbn  512       0.18 %   0.63 %
comparator sink, 6 units on vbn  384       0.21 %   0.63 %
================================ ========= ======== ======================

The OTA's sources keep their 4/1 fingers at L = 1 um, so the PMOS side of the cell keeps that finger and grows by count rather than by length, which costs 35 uA. The NMOS unit is free to change, because only the comparator copies it, and it is 8/8 so that the unit itself (0.52 %) and the comparator's copies of it stay well under 1 %. A 1/1 unit would give about 4 % on its own.

The reference needs about 64 um2 at gm/ID near 10 to stay under 0.3 %. A device longer than 10 um lies outside the kit's mismatch model, hence four segments. The copy is one segment at fifty times the stack's w/l, so that only 264 um2 of gate hangs on iin. Its fingers stay near the reference's 2 um width: 5 um fingers read 7 % low against the stack.

The schematic carries wire load estimates of 30 fF on vbn and vbp, 10 fF on iin and 5 fF on the cascode gate.

Ports
-----

===== ========= ================================================================
port  direction function
===== ========= ================================================================
vdd   supply    1.14 V to 1.32 V
vss   supply    ground
iin   in        100 nA drawn out of the cell by the mirror's ibias output
vbp   out       gate of the PMOS diode, eight 4/1 units at 5 uA each, source at vdd
vbn   out       gate of the 8/8 NMOS unit carrying 5 uA, source at vss
===== ========= ================================================================

Results
-------

The bias cell is checked in the comparator bench, with a 100 nA sink from iin to ground. unit_n_ua and unit_p_ua are the currents of a bench copy of each unit on the cell's lines (8/8 and 4/1), with its drain held at the voltage of the line it copies. ibias_ua is the supply current of the cell. bias_settle_us is the time at which a further copy of the NMOS unit, with its drain on the supply, last enters 1 % of its value at 100 us, with the cell's supply ramped from 0 to vdd in 1 us. The figures come from ``signoff sim signoff/biglum.toml comparator --corner CORNER``.

============== ======= ========= ======== ==============================
figure         typ     slow_cold fast_hot required
============== ======= ========= ======== ==============================
unit_n_ua      4.982   4.976     4.964    5, within a few percent
unit_p_ua      4.979   4.965     4.968    5, within a few percent
ibias_ua       44.91   44.79     44.81
bias_settle_us 8.8     7.9       9.6
============== ======= ========= ======== ==============================

The OTA's supply current and bandwidth carry the whole chain, so they are the measure of the spread. 20 seeded draws of the ota bench at typ (``signoff sim signoff/biglum.toml ota --corner typ --samples 20 -j 2``) gave:

================= ================= ================= ================= =================
figure            previous cell     sigma             this cell         sigma
================= ================= ================= ================= =================
idd_ua            360.3 to 465.9    30.9 (7.5 %)      404.1 to 416.5    3.28 (0.80 %)
gbw_mhz           17.35 to 20.52    0.903 (4.7 %)     18.75 to 19.37    0.157 (0.83 %)
================= ================= ================= ================= =================

The nominal figures hardly moved: idd_ua 410.6 uA against 411.5 uA, gbw_mhz 19.03 MHz against 19.03 MHz. The project rows ota_bandwidth_mismatch and ota_phase_margin_mismatch then held the OTA to its limits in 10 draws at each of three corners:

=========================== ================ ================ ================
row (10 draws)              typ              slow_cold        fast_hot
=========================== ================ ================ ================
gbw_mhz, at least 15        18.80 to 19.23   18.40 to 18.86   19.11 to 19.50
pm_deg, at least 55         77.1 to 77.9     84.2 to 85.1     66.9 to 67.6
=========================== ================ ================ ================

The two rows now run at typ and at the corner where each was worst in the clean-clone run at f971ea3, slow_hot for the bandwidth and fast_hot for the phase margin. The draws of that run are in the channel benches note (doc/notes/channel.rst, Trim decks under mismatch).

The cell's extra 35 uA raise the channel's power at 250 nA from 559.5 uW to 601.7 uW (``signoff sim signoff/biglum.toml channel --corner typ``), against 770 uW. The start-up run still settles in 110.8 us at typ and 163.5 us at slow_cold, set by the mirror's reference line.

Design notes
------------

The first cell had a 2/8 reference, a 100/8 copy in fifty fingers and 1/1 and 4/1 units. In 30 seeded draws of the comparator bench at typ its units read 0.24 uA and 0.27 uA of sigma on 5 uA, and the OTA spread above followed. Most of it was the single 1/1 diode against the 1/1 sink (about 4 % each), then the 4/1 diode (1.1 %) and the reference pair (0.9 %).

A first resizing stacked the copy like the reference, four segments of 100/8 in fifty fingers (3200 um2). The gate tunnelling of that copy took its current out of the 100 nA: an operating point of the cell alone with ``ngspice -b`` outside the project showed the reference at 95.8 nA at typ, 98.1 nA at slow_cold and 90.5 nA at fast_hot, and the ota bench read idd_ua 395.7 uA and gbw_mhz 18.58 MHz at typ. One 25/8 segment in five fingers cut the gate area to 200 um2 but gave only 4.60 uA to 4.67 uA over the corners. Twelve fingers of about 2 um brought the copy to 4.97 uA to 4.98 uA.

With the sink's gate on vbn itself, the trim bench read Q 1.3 % low at every code and corner. The comparator's 48/8 sink kicked vbn by 18 mV at each trip, and the bias cell's sink passed the kick on to vbp and the OTA's currents just before the decision. The comparator's note gives the runs that found it. The rhigh low-pass in the sink's gate removed the shift.

A scratch copy of the first cell with the sink's drain tied straight to vbp, run with ``ngspice -b`` outside the project, gave unit_p_ua of 5.41 uA at typ, 5.10 uA at slow_cold and 5.75 uA at fast_hot, 15 % high at fast_hot. The second cascode brought these to within 1.4 % at every corner.

The first version of the start-up check measured the last rising crossing of 99 % of the current at 6 us and gave 0.69 us at typ. The current was still falling from above (6.80 uA at 6 us against 6.07 uA at 59 us in a scratch run at typ). The check now runs its own transient to 100 us and measures the last crossing of a 1 % error band in either direction.
