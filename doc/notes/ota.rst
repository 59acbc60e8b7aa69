Integrator OTA
==============

The OTA is the amplifier of the integrator. Its inp is held at vcm, inn is the input node, and out drives the reset switch, the bottom plates of the Cf array and the comparator. It is a Miller two-stage amplifier with a PMOS input pair, an NMOS mirror load and an NMOS common-source second stage, compensated by a cap_cmim capacitor in series with an rppd zero resistor. Every current source is a copy of the bias cell's PMOS unit (4/1 at 5 uA) on vbp.

Design
------

The NMOS devices of the kit have an intrinsic gain of only 20 to 40 at the drain voltages available here (0.2 V to 0.4 V), so a plain two-stage amplifier gives 59 dB. Both stages are therefore cascoded on their NMOS side, and the input pair has PMOS cascodes. The first stage reaches a gain of about 150 to 350 and the second about 80 to 120.

The tail is 28 units (140 uA). The input pair is 48/0.25 a side at 70 uA, gm/ID 15 at typical. Its width is set by gate tunnelling. The PSP models put about 1 pA per um of width on the source overlap at fast_hot, so inn leaks 78 pA at fast_hot with this width. A longer or wider pair lowers the noise but exceeds 0.1 nA.

The PMOS cascodes (80/0.5) take their gates from a tap at about 0.06 V on the bias resistor of the second stage. This places the input drains about 0.3 V below the tail at every corner. The mirror load is 36/1 at gm/ID 15 with 56/0.5 cascodes in a low-voltage arrangement. The second stage is a 60/0.25 driver at 265 uA (gm/ID 16) with a 208/0.5 cascode and a load of 52 units (260 uA).

Each NMOS cascode gate comes from its own branch, one bias unit into a replica of the cascode (4/0.5, the same current density) over an rppd resistor. The resistors set the drain of the mirror devices to about 0.16 V and the drain of the driver to about 0.2 V. Every device is saturated at typical and slow_cold. At fast_hot the second-stage gate voltage, and with it the first-stage output, is lowest (0.30 V), and the mirror devices and their cascodes run 10 mV to 60 mV below their saturation voltage. The gain there is still 84 dB.

Cc is four cap_cmim plates of 37.5 um, 8.4 pF, with the bottom plates on out. The zero resistor (rppd 2/8, 1.07 kohm at typ) places the zero near the pole that the 29 pF photodiode and Cf make with the second stage in reset. The loop in reset then crosses at 16 MHz to 19 MHz with 68 to 85 degrees of phase margin. In integration the feedback factor is 1/29 and the loop crosses at 0.6 MHz to 0.7 MHz with 91 degrees.

The first cut carried wire load estimates of 15 fF on the tail, 5 fF on each input drain, 10 fF on the mirror diode, 20 fF on the first-stage output, 50 fF on the zero node and 30 fF on out. They were removed when the core was drawn, and the extracted core now gives the wiring (doc/notes/layout.rst).

Ports
-----

===== ========= ==============================================================
port  direction function
===== ========= ==============================================================
vdd   supply    1.14 V to 1.32 V
vss   supply    ground
inp   in        non-inverting input, vcm
inn   in        inverting input, the input node
out   out       output, 0.4 V to 0.75 V
vbp   in        gate of the bias cell's PMOS unit, 5 uA a unit
===== ========= ==============================================================

Results
-------

The bench ota runs the OTA in the integrating configuration with the bias cell fed by a 100 nA sink, the Cf array at code 16 between out and the input node, 28 pF from the input node to ground and the comparator on out. A 1 TH inductor from out to the input node fixes the operating point only. The open-loop gain is out over the voltage of a probe source in series with inn, and the integrating loop gain is the input node over the same probe. gbw_mhz is the gain magnitude at 1 MHz times 1 MHz, because the unity crossing of the open-loop gain is masked by the feedforward through Cf. A second operating point moves out to 0.75 V with inn still at 0.4 V, and gain_db is the lower of the two gains. The supply current excludes the bias cell and the comparator. The noise density is referred to the probe source.

The bench ota_pm closes the loop in reset through the real reset switch (rst high from a kit inverter), with the Cf array at code 16, 28 pF and the comparator on out. A Tian probe at inn, a zero volt source with a current source beside it, gives the loop gain from two AC runs. peak_db is the closed-loop peaking from vcm to the input node, as a check of the probe, and reset_noise_out_mv is the integrated noise on the input node from 10 kHz to 1 GHz times Cpd/Cf = 28.

All figures are from the schematic with estimated wire loads, from ``signoff sim signoff/biglum.toml BENCH --corner CORNER``.

=================== ====== ======= ========= ======== =============================
figure              bench  typ     slow_cold fast_hot required
=================== ====== ======= ========= ======== =============================
idd_ua              ota    411.5   399.7     421.6    about 420 at typ
ig_inn_pa           ota    23.0    7.1       78.0     under 100 at fast_hot
gm2_ms              ota    4.21    4.65      3.74
tail_margin_mv      ota    159     51        342      above 0 at slow_cold
gain_low_db         ota    91.8    93.9      84.7
gain_high_db        ota    89.8    90.7      84.2
gain_db             ota    89.8    90.7      84.2     at least 80
gbw_mhz             ota    19.0    18.5      19.5     at least 15
ugf_int_khz         ota    672     713       623
pm_int_deg          ota    91.3    91.9      90.8
en_1khz_nv          ota    326     308       345
en_1mhz_nv          ota    13.1    12.1      14.2
pm_deg              ota_pm 77.9    84.9      67.9     at least 55 (specification)
ugf_mhz             ota_pm 17.4    18.8      15.9
peak_db             ota_pm -0.002  -0.002    0.074
reset_noise_out_mv  ota_pm 1.63    1.50      1.78     under 1 (aim)
=================== ====== ======= ========= ======== =============================

tail_margin_mv is the tail's drain-source voltage minus its saturation voltage with both inputs at 0.4 V. The CPU time of one corner is 2 s for ota and 3 s for ota_pm.

Crossings and reset switch resistance
-------------------------------------

The three benches were run once on copies of the generated decks with the corner libraries or the supply exchanged. Fast transistors against wcs capacitors are the worst case for the bandwidth, because hot input devices meet a large Miller capacitor.

============================= ======== ======= ======= ====== ==================
case                          gbw_mhz  gain_db ig_pa   pm_deg reset_noise_out_mv
============================= ======== ======= ======= ====== ==================
fast_hot at 1.14 V            19.2     81.4    77.1    66.9   1.77
slow_cold with bcs passives   22.7     90.1    7.1     71.9   1.52
fast_hot with wcs passives    15.8     82.6    79.3    81.2   1.73
============================= ======== ======= ======= ====== ==================

ota_pm was run with the switch resistance raised by 30 % or more, on a copy of the reset switch whose NMOS widths were divided by 1.3 (main 36.9 um, trailing 6.15 um). The on resistance measured by the switch bench on that copy was 40.1, 75.2 and 25.4 ohm.

===================== ======= ========= ========
figure                typ     slow_cold fast_hot
===================== ======= ========= ========
pm_deg, Ron + 30 %    77.1    83.2      67.5
ugf_mhz, Ron + 30 %   17.2    18.2      15.8
===================== ======= ========= ========

While the main NMOS of the switch has opened and the trailing NMOS still conducts (110 ns to 160 ns after release), the loop runs through 130 ohm to 390 ohm. ota_pm with the main NMOS removed gave 66.0, 65.4 and 61.0 degrees.

A mismatch run (``signoff sim signoff/biglum.toml ota --samples 3``) gave out at 0.4004 V to 0.4013 V with inp at 0.4 V, an offset of 0.4 mV to 1.3 mV, and a supply current of 379 uA to 466 uA. The spread of the current follows vbp from the bias cell.

Design notes
------------

The failures below were met while the cell was sized. The first four came from a scratch open-loop deck run with ``ngspice -b`` at the corner named, before the bench existed, and the last from the crossing runs above.

A first cut with a plain NMOS mirror load and an uncascoded second stage gave 59 dB at typ. The NMOS gm/gds of 20 to 40 limits both stages, so both NMOS sides were cascoded.

With one cascode bias for both stages the gain was 70.6 dB at fast_hot, because the mirror cascode fell into triode where the first-stage output is lowest. The mirror and driver cascodes got separate bias branches and the input pair got PMOS cascodes, which gave 83.6 dB.

With an 80/0.5 input pair under the PMOS cascodes, inn leaked 145 pA at fast_hot. The cascodes hold the input drains 0.17 V above the gate, which adds drain overlap tunnelling to the source overlap current. The pair was narrowed to 48/0.25, which leaks 78 pA.

The unity crossing of the open-loop gain read 34 MHz at typ where the gain at 1 MHz gave 16 MHz. Feedforward through Cf flattens the gain magnitude near 1, so gbw_mhz is now the gain magnitude at 1 MHz times 1 MHz.

With Cc at 9.6 pF, gbw_mhz was 13.9 at fast_hot with wcs passives. Cc was reduced to 8.4 pF, which gives 15.8 MHz there and 18.5 MHz to 19.5 MHz at the three corners.

The sampled reset noise stays above the 1 mV aim. Its square scales with (1 + gm3/gm1)/Cc, and Cc is fixed by gm1 and the bandwidth, so only a larger gm1 lowers it. gm1 is limited by the supply current and by the gate current of inn. The first two attempts below ran on a scratch copy of the reset loop at typ with a 5 uA bench source in place of the bias cell, a 1 pF cap_cmim as Cf and 5 fF on out. The last is the ota_pm bench.

============================================================ ================== ========
attempt                                                      reset_noise_out_mv gbw_mhz
============================================================ ================== ========
tail 100 uA, second stage 300 uA, pair 60/0.25, Cc 8.5 pF    1.58               16.2
tail 140 uA, second stage 260 uA, pair 48/0.25, Cc 10.6 pF   1.55               15.1
tail 140 uA, second stage 260 uA, pair 48/0.25, Cc 8.4 pF    1.63               19.0
============================================================ ================== ========

The second attempt leaves no bandwidth margin (14.9 MHz at slow_cold), so the final cell trades 5 % of noise for the margin that the crossing with wcs passives needs.

The rppd models can warn during the first Newton iterations of an operating point that a voltage exceeds vmax. At the converged operating point no rppd in the OTA has more than 0.2 V across it or more than 0.5 V to its substrate terminal.
