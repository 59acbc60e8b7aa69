Integrator OTA
==============

The OTA is the amplifier of the integrator. Its inp is held at vcm, inn is the input node, and out drives the reset switch, the bottom plates of the Cf array and the comparator. It is a Miller two-stage amplifier with a PMOS input pair, an NMOS mirror load and an NMOS common-source second stage, compensated by a cap_cmim capacitor in series with an rppd zero resistor. While the reset switch holds, a boost capacitor is added to the compensation, so the loop that release samples is slow and quiet, and the integrating loop keeps its full bandwidth. Every current source is a copy of the bias cell's PMOS unit (4/1 at 5 uA) on vbp.

Design
------

The NMOS devices of the kit have an intrinsic gain of only 20 to 40 at the drain voltages available here (0.2 V to 0.4 V), so a plain two-stage amplifier gives 59 dB. Both stages are therefore cascoded on their NMOS side, and the input pair has PMOS cascodes. The first stage reaches a gain of about 150 to 350 and the second about 80 to 120.

The tail is 28 units (140 uA). The input pair is 128/0.5 a side at 70 uA, gm/ID 18 at typical. Its gate area is 5.3 times the first cut's 48/0.25, because the pair's flicker noise dominated the .noise contributions (88 % of the output noise at 10 kHz, against 11 % for the mirror load). The input noise at 1 kHz fell from 326 to 166 nV/sqrt(Hz) at typ, a 3.9-fold cut in power. The area is limited by gate tunnelling, which grows with length as well as width (48/1 leaked 226 pA at fast_hot against 162 pA for 96/0.5), so it was added mostly as width. inn leaks 191 pA at fast_hot, and the input node as a whole 225 pA against the 300 pA row.

The PMOS cascodes (80/0.5) take their gates from a tap at about 0.06 V on the bias resistor of the second stage. This places the input drains about 0.3 V below the tail at every corner. The mirror load is 36/1 at gm/ID 15 with 56/0.5 cascodes in a low-voltage arrangement. The second stage is a 60/0.25 driver at 265 uA (gm/ID 16) with a 208/0.5 cascode and a load of 52 units (260 uA).

Each NMOS cascode gate comes from its own branch, one bias unit into a replica of the cascode (4/0.5, the same current density) over an rppd resistor. The resistors set the drain of the mirror devices to about 0.16 V and the drain of the driver to about 0.2 V. At fast_hot the second-stage gate voltage, and with it the first-stage output, is lowest (0.30 V), and the mirror devices and their cascodes run 10 mV to 60 mV below their saturation voltage. The gain there is still 85.7 dB.

Cc is four cap_cmim plates of 37.5 um, 8.4 pF, with the bottom plates on out. The zero resistor (rppd 2/8, 1.07 kohm at typ) places the zero near the pole that the 29 pF photodiode and Cf make with the second stage. In integration the feedback factor is 1/29 and the loop crosses at 0.70 MHz to 0.83 MHz with 91 degrees.

Tapered reset
~~~~~~~~~~~~~

What the release freezes on the 28 pF photodiode appears 28 times larger at out, so the reset loop must be quiet when the trailing switch device opens. While boost is high a boost capacitor Cb of 32 plates (67 pF, eight times Cc) lies across the compensation, and the reset loop crosses at 2.4 MHz to 2.5 MHz instead of 16 MHz to 19 MHz. Cb is taken from the first-stage output through its own 12/0.13 NMOS switch, whose on resistance is about 1/gm2 at typ, and does not share the zero resistor. The boosted loop gain at 10 MHz is then 0.26 to 0.29.

When boost is low a 2/0.13 NMOS ties the switched plate to out, so both plates of Cb sit on out. A floating plate left the operating point of the ota bench unsolvable with out at 0.75 V, and tying it to out keeps Cb free of charge, so it takes none into the next reset. When boost rises at a trip, the plate moves from out to the first-stage output, which kicks the first stage. This happens while the reset switch is already closed and settles within the reset phase.

The reset switch makes boost from its delayed release signal. Boost falls one inverter after the trailing gate, so Cb leaves after the trailing devices have opened, and the trailing release lies at least six time constants of the boosted loop after the main NMOS (430 ns against 387 ns at fast_hot).

Bias noise
~~~~~~~~~~

With the boost in place, the noise of the bias cell on vbp became the largest part of the sampled noise (47 % of its power at typ), and once vbp was filtered the bias unit of the driver cascode came next (21 %). vbp reaches the OTA through a 130 kohm rhigh resistor into two cap_cmim plates (4.2 pF) to vdd, a corner near 0.15 MHz, and the gate of the driver cascode has a 2.1 pF cap_cmim to vss. Every vbp device of the OTA is on the filtered line. Shorter filter resistors stopped the trim or the cal bench at slow_cold (see the design notes).

The first cut carried wire load estimates of 15 fF on the tail, 5 fF on each input drain, 10 fF on the mirror diode, 20 fF on the first-stage output, 50 fF on the zero node and 30 fF on out. They were removed when the core was drawn, and the extracted core now gives the wiring (doc/notes/layout.rst).

Ports
-----

===== ========= ================================================================
port  direction function
===== ========= ================================================================
vdd   supply    1.14 V to 1.32 V
vss   supply    ground
inp   in        non-inverting input, vcm
inn   in        inverting input, the input node
out   out       output, 0.4 V to 0.75 V
vbp   in        gate of the bias cell's PMOS unit, 5 uA a unit
boost in        high adds the boost capacitor to the compensation, from the reset switch
===== ========= ================================================================

Results
-------

The bench ota runs the OTA in the integrating configuration with boost low, the bias cell fed by a 100 nA sink, the Cf array at code 16 between out and the input node, 28 pF from the input node to ground and the comparator on out. A 1 TH inductor from out to the input node fixes the operating point only. The open-loop gain is out over the voltage of a probe source in series with inn, and the integrating loop gain is the input node over the same probe. gbw_mhz is the gain magnitude at 1 MHz times 1 MHz, because the unity crossing of the open-loop gain is masked by the feedforward through Cf. A second operating point moves out to 0.75 V with inn still at 0.4 V, and gain_db is the lower of the two gains. The supply current excludes the bias cell and the comparator. The noise density is referred to the probe source.

The bench ota_pm holds the drawn core in reset (rst high from a kit inverter, so the reset switch's boost output drives the OTA), with the Cf array at code 16, 28 pF on the input node and the comparator on out. The core's vcm port is the OTA's inp and its in port the OTA's inn, so the closed loop from vcm to in is L/(1 + L) for the loop gain L of the follower, and L = T/(1 - T) follows from that ratio T without a probe inside the extracted netlist. pm_deg, ugf_mhz and loop_10mhz come from that L, and peak_db is the peaking of T. The same deck closes the loop from the leaf schematics (ota, reset_switch, cf_array) with a Tian probe at inn, a zero volt source with a current source beside it, and prints leaf_pm_deg and leaf_ugf_mhz, so the two methods and the wiring of the drawn core can be compared. At typ the first cut of this bench, on the schematic core, gave 17.2 MHz and 77.9 degrees from the closed loop against 17.4 MHz and 77.9 degrees from the probe.

The bench noise gives the noise at out at the decision. It is an estimate from two .noise runs, because ngspice has no periodic noise analysis. The reset copy has the switch closed and boost high, and its input node spectrum is what release freezes. The integrating copy has the switch open, and its out spectrum is 29 times the OTA input noise up to the integrating loop's bandwidth. The 1 kohm vcm source resistor stays noisy in both, because its noise enters exactly as the OTA input noise. The post biglum.noise measures the integrating loop's 3 dB bandwidth from vcm to out (loop_bandwidth_khz) and forms two terms for each pulse. The reset term is the frozen spectrum high-passed at that bandwidth, times 28. Below it the same noise is present at the start and the end of the ramp and cancels. The ramp term is the out spectrum weighted by 2 (1 - cos 2 pi f T) for a ramp of T = 300 fC / I (6 us at 50 nA, 3 us at 100 nA and 0.75 us at 400 nA). total_mv is the worse of the 100 nA and 400 nA pulses, and jitter_pct is the 50 nA total over the 0.3 V swing. Both copies must hold out and the input node within 50 mV of vcm, or the post fails.

The figures below come from the signoff run of ``make test`` on a clean clone. The ota bench simulates the leaf schematics, and ota_pm and noise the core extracted from its layout (with the leaf schematics beside it for leaf_pm_deg).

=================== ====== ======= ========= ======== =============================
figure              bench  typ     slow_cold fast_hot required
=================== ====== ======= ========= ======== =============================
idd_ua              ota    411.2   404.0     416.4    about 420 at typ
ig_inn_pa           ota    58.3    19.0      189.4
gm2_ms              ota    4.21    4.67      3.71
tail_margin_mv      ota    200     91        383      above 0 at slow_cold
gain_low_db         ota    93.8    96.1      86.2
gain_high_db        ota    91.8    92.9      85.8
gain_db             ota    91.8    92.9      85.8     at least 80
gbw_mhz             ota    21.8    21.7      21.9     at least 15
ugf_int_khz         ota    734     795       666
pm_int_deg          ota    91.8    92.5      91.2
en_1khz_nv          ota    166     156       176
en_1mhz_nv          ota    9.0     8.2       10.0
pm_deg              ota_pm 72.8    91.8      67.8     at least 55 (specification)
ugf_mhz             ota_pm 2.41    2.43      2.44
loop_10mhz          ota_pm 0.254   0.270     0.287    under 0.3
peak_db             ota_pm -0.002  -0.002    -0.002
leaf_pm_deg         ota_pm 73.1    92.1      68.1
leaf_ugf_mhz        ota_pm 2.43    2.45      2.46
loop_bandwidth_khz  noise  745     783       709
reset_mv            noise  0.754   0.629     0.908
ramp_100_mv         noise  0.561   0.506     0.628
ramp_400_mv         noise  0.503   0.461     0.563
total_mv            noise  0.940   0.807     1.104    at most 0.8, not met
jitter_pct          noise  0.318   0.273     0.374    stretch, at most 0.3
=================== ====== ======= ========= ======== =============================

tail_margin_mv is the tail's drain-source voltage minus its saturation voltage with both inputs at 0.4 V. The CPU time of one corner is 2 s to 3 s for ota, 3 s to 4 s for ota_pm and 5 s to 8 s for noise.

The three benches were run once at the crossings, fast_hot at 1.14 V with ``--at vdd=1.14``, and the other two on copies of the generated decks with the passive corners exchanged. Fast transistors against wcs capacitors are the worst case for the bandwidth, because hot input devices meet a large Miller capacitor.

============================= ======== ======= ======= ====== ======= ========== ========
case                          gbw_mhz  gain_db ig_pa   pm_deg ugf_mhz loop_10mhz total_mv
============================= ======== ======= ======= ====== ======= ========== ========
fast_hot at 1.14 V            21.7     82.8    188.6   69.4   2.43    0.270      1.128
slow_cold with bcs passives   26.4     92.4    18.7    90.4   2.98    0.325      0.903
fast_hot with wcs passives    17.9     84.0    194.1   70.3   2.03    0.259      1.052
============================= ======== ======= ======= ====== ======= ========== ========

The boosted loop gain at 10 MHz exceeds 0.3 only with bcs passives at slow_cold, where the smaller Cb moves the crossing to 3 MHz.

The first cut's ota_pm with the switch NMOS widths divided by 1.3 (75.2 ohm at slow_cold) gave 77.1, 83.2 and 67.5 degrees, and with the main NMOS removed 66.0, 65.4 and 61.0 degrees. A mismatch run of the first cut (``signoff sim signoff/biglum.toml ota --samples 3``) gave an offset of 0.4 mV to 1.3 mV and a supply current of 379 uA to 466 uA.

Noise at the decision
---------------------

decision_noise (at most 0.8 mV at every corner) is not met. The attempts below were each made by ``signoff sim signoff/biglum.toml noise --corner CORNER`` on the cell as described, with the two-term estimate above. The first cut read 1.80 mV at typ with the earlier single-term estimate.

=================================================================== ======= ======= ========= ========
cell                                                                reset   total   total     total
                                                                    typ     typ     slow_cold fast_hot
=================================================================== ======= ======= ========= ========
first cut                                                           1.536   1.757
boost 42 pF (20 plates), 8 um boost switch, input pair 128/0.5      1.102   1.247
boost 67 pF (32 plates), 32 um boost switch                         1.237   1.368
as above, vbp filter                                                0.964   1.126
as above, 2 pF on the driver cascode gate                           0.838   1.026
as above, 16 um boost switch                                        0.803   0.998
boost 42 pF with the 16 um switch                                   0.872   1.054
67 pF, 8 um boost switch, loop gain 0.45 at 10 MHz at slow_cold     0.749   0.955
67 pF, 12 um boost switch, 65 kohm filter                           0.796   0.991   0.843     1.193
as above, mirror load at 36/2                                       0.783   0.957             1.152
as above, Cc 10.5 pF (gbw_mhz 17.5)                                 0.800   0.976             1.171
16.5 kohm filter                                                    0.868   1.051   0.870     1.290
130 kohm filter (the cell)                                          0.774   0.974   0.837     1.157
the cell in the extracted core (signoff run of ``make test``)       0.754   0.940   0.807     1.104
=================================================================== ======= ======= ========= ========

The reset term at fast_hot, with the 65 kohm filter, splits into the second stage (driver and load, 30 % of its power), the input pair (26 %), the vcm source (11 %), the mirror load (11 %), the vbp filter resistor (4 %) and the boost switch (3 %). The second stage's share is noise that the 2.5 MHz loop cannot hold down, which the output impedance of about 1/gm2 spreads over some 10 MHz on the photodiode. A larger Cb lowers only the input-referred part, and 32 plates read the same reset term as 20 before the bias noise was filtered. The ramp term at 100 nA is 0.54 mV to 0.66 mV on its own, so even a reset term of zero leaves little of the 0.8 mV. The mirror load at 36/2 saves 0.04 mV and costs 3 dB of gain at fast_hot, and a larger Cc saves 0.02 mV for 4 MHz of bandwidth, so neither was taken.

Sampling the ramp start, with what release froze cancelled on a coupling capacitor, was weighed on the same bench. The cell with the boost held off (``xboost_on`` gate on vss, ``xboost_off`` gate on vdd) reads a reset term of 1.43, 1.32 and 1.56 mV and a ramp term at 100 nA of 0.59, 0.54 and 0.66 mV at typ, slow_cold and fast_hot. If 0.35 of the frozen term remains at a sample time of 0.4 us, the totals would be 0.77, 0.71 and 0.86 mV, and with 0.15 at 0.6 us 0.63, 0.58 and 0.70 mV. With the boost kept as well, the same factors on the cell's reset term give 0.65, 0.59 and 0.74 mV, and 0.60, 0.55 and 0.67 mV. These are estimates from the spectra and a residual factor, not simulations of a sampling circuit.

Design notes
------------

The failures below were met while the cell was sized. The first four came from a scratch open-loop deck run with ``ngspice -b`` at the corner named, before the bench existed.

A first cut with a plain NMOS mirror load and an uncascoded second stage gave 59 dB at typ. The NMOS gm/gds of 20 to 40 limits both stages, so both NMOS sides were cascoded.

With one cascode bias for both stages the gain was 70.6 dB at fast_hot, because the mirror cascode fell into triode where the first-stage output is lowest. The mirror and driver cascodes got separate bias branches and the input pair got PMOS cascodes, which gave 83.6 dB.

With an 80/0.5 input pair under the PMOS cascodes, inn leaked 145 pA at fast_hot. The cascodes hold the input drains 0.17 V above the gate, which adds drain overlap tunnelling to the source overlap current. The first cut was narrowed to 48/0.25, which leaks 78 pA, and the noise cut later took the pair to 128/0.5 (191 pA) inside the 300 pA row for the whole input node.

The unity crossing of the open-loop gain read 34 MHz at typ where the gain at 1 MHz gave 16 MHz. Feedforward through Cf flattens the gain magnitude near 1, so gbw_mhz is the gain magnitude at 1 MHz times 1 MHz.

With Cc at 9.6 pF, gbw_mhz was 13.9 at fast_hot with wcs passives. Cc was reduced to 8.4 pF.

For the flicker cut, 48/1 a side (four times the area by length) gave only 244 nV/sqrt(Hz) at 1 kHz and 226 pA at fast_hot, and 24/2 lost the tail's headroom (-70 mV at typ) and gave 6 MHz. 96/0.5 gave 189 nV/sqrt(Hz) and 162 pA, and 128/0.5 gave 166 nV/sqrt(Hz) and 191 pA (``signoff sim signoff/biglum.toml ota``, typ and fast_hot).

With the boost plate left floating while boost is low, the ota bench's operating point with out at 0.75 V failed gmin and source stepping and the transient fallback stopped with "timestep too small". A 1 Gohm test resistor from the plate to the first-stage output converged, which showed the cause. The plate is now tied to out by its own switch while boost is low.

The noise bench's integrating copy, held by a 1 Gohm or a 100 Mohm resistor from out to the input node, found a second operating point with out at 1.2 V and the input node at 0.14 V once the boost was in, and the estimate read 0.25 mV. A nodeset did not prevent it. The copy is now held by a 1 TH inductor, as the ota bench is, and the post rejects any copy whose out or input node is more than 50 mV from vcm.

Decoupling the PMOS cascode tap (4 pF) and the mirror cascode gate (2 pF) as well as the driver cascode gate raised the reset term slightly (1.247 against 1.237 mV at typ), so only the driver cascode gate is decoupled.

The first cut's planted fault, the zero resistor typed 0.8 um long, is no longer caught by ota_phase_margin, because Cb sets the reset loop (72.3, 90.9 and 67.5 degrees with the fault). The planted fault is now the gates of the two boost switches swapped, which leaves Cb in the integrating loop and takes gbw_mhz to 2.4 MHz, caught by ota_bandwidth.

With the vbp filter at 65 kohm, or with the driver cascode gate decoupled, the trim bench at slow_cold stopped with "Timestep too small ... trouble with node vcm" within a few nanoseconds of a steering or frame edge, while typ and fast_hot passed. Nothing in the circuit moves at that instant. The cell without the filter and the decoupling passes, as the first cut does. Which variant stops follows no design trend, as the runs below show (``signoff sim signoff/biglum.toml trim --corner slow_cold`` and ``cal`` on each variant).

============================================================= ================== ==================
variant                                                       trim at slow_cold  cal at slow_cold
============================================================= ================== ==================
input pair, boost and release delay, no filter, no decoupling passes
as above with the 65 kohm filter                              stops at 65.0 us
65 kohm filter and decoupling                                 stops at 105.0 us  passes
as above, boost switch held off                               stops at 105.0 us
as above, input pair at 48/0.25                               stops at 54.2 us
as above, first cut release delay                             stops at 25.0 us
decoupling without the filter                                 stops at 94.7 us
65 kohm filter with its plates on vss, and decoupling         stops at 85.0 us
65 kohm filter and decoupling as ideal capacitors             stops at 25.0 us
16.5 kohm filter without decoupling                           stops at 65.0 us
16.5 kohm filter and decoupling                               passes             stops at 25.0 us
33 kohm filter and decoupling                                 stops at 25.0 us   stops at 25.0 us
130 kohm filter and decoupling (the cell)                     passes             passes
============================================================= ================== ==================

Copies of the stopped cal deck, cut at 26 us, located the stop. It passed with the bench's 10 pF vcm capacitor removed, and it passed with the OTA's inp gate moved off node vcm onto its own 0.4 V source. It also passed with trtol=7, with chgtol=1e-16 or with a 2 ns maximum step. The stop is therefore the truncation-error control on the 10 pF capacitor, fed through 1 kohm, with the large input gate on the same node, at a breakpoint of the bench's sources. The design review found the same stop in the trim deck under mismatch. The cell keeps the 130 kohm filter, with which every bench ran at the three corners, but the stop is a property of the bench network and the simulator options and can return with any change to the OTA or under mismatch.

The rppd models can warn during the first Newton iterations of an operating point that a voltage exceeds vmax. At the converged operating point no rppd in the OTA has more than 0.2 V across it or more than 0.5 V to its substrate terminal.
