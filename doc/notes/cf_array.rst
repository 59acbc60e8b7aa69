Trim capacitor array
====================

The array is the feedback capacitor Cf of the integrator. It has 66 fixed cap_cmim units from top to bot and five binary trim sections of 1, 2, 4, 8 and 16 units, 97 units in all. The top plate (PLUS) of every unit is on top, which is the input node. The bottom plates of a section switch to bot when its trim bit is set and to vss when it is clear, so a clear section loads the input node but takes no part in Q.

Design
------

A unit is 2.77 um square, 11.95 fF at typical with the kit's fringe term. Groups of eight units are a local subcircuit (cf_eight), and every unit is its own instance. The fixed part is eight such groups and two single units.

The fixed part was first 70 units, which with the first cut's wire-load estimates gave about the same margin to the code 0 and code 31 limits at their worst corners (3.3 % and 4.1 %). The drawn core put 59.9 fF of plate edges and wiring between top and bot, which raised Q by about 6.5 % and took code 0 past 285 fC at slow_cold, so the fixed part was cut to 64 units. The layout then took the in to out wiring down to 35.6 fF (doc/notes/layout.rst), which left 7.4 % of margin at code 0 and slow_cold but only 3.2 % at code 31 and fast_hot, so two units went back in. With 66 units and 36.9 fF of wiring the margins are 4.6 % and 5.3 % on the extracted core.

Each section has a transmission gate to bot (NMOS 1/0.13, PMOS 2/0.13) and an NMOS 1/0.13 to vss. bot swings from 0.4 V to 0.75 V, where the NMOS has only 0.39 V of drive at slow_cold, so the PMOS half carries the upper part of the swing. The gate is at most 4.6 kohm over that swing at slow_cold, which with the 16-unit section is a 0.9 ns time constant. Two kit inverters per bit drive the switches from the static trim inputs.

The drawn array is common-centroid about the 1-unit section, with a ring of dummy units on vss (doc/notes/layout.rst).

Ports
-----

============= ========= ====================================================
port          direction function
============= ========= ====================================================
vdd           supply    1.14 V to 1.32 V
vss           supply    ground
top           inout     input node, top plates
bot           inout     OTA output, fixed bottom plates and switched sections
trim0..trim4  in        static logic levels, trim4 is the 16-unit section
============= ========= ====================================================

Results
-------

The bench cf_array holds top and bot at vcm, drives top with a 100 kHz AC source and reads the capacitance to bot from the current into bot and the total from the current out of top. The trim bits come through kit buffers. Q is C (vth - vcm) with vth - vcm = 0.3 V. The MIM corner follows the transistor corner (wcs at slow_cold, bcs at fast_hot). The figures below are of the schematic with 66 fixed units and no wiring, from ``signoff sim signoff/biglum.toml cf_array --corner typ,slow_cold,fast_hot --samples 0``.

===================== ======== ======== ========= ======== ================
figure                unit     typ      slow_cold fast_hot specification
===================== ======== ======== ========= ======== ================
c_code0_pf            pF       0.7889   0.8647    0.7131
c_code16_pf           pF       0.9801   1.0743    0.8859
c_code31_pf           pF       1.1594   1.2708    1.0480
c_code31_high_pf      pF       1.1594   1.2708    1.0480
c_top_other_code0_pf  pF       0.371    0.406     0.335
c_top_other_code31_pf pF       0.000    0.000     0.000
q_code0_fc            fC       236.7    259.4     213.9    at most 285
q_code16_fc           fC       294.0    322.3     265.8
q_code31_fc           fC       347.8    381.3     314.4    at least 315
===================== ======== ======== ========= ======== ================

c_code31_high_pf is code 31 with bot at vth + 0.05 V, which shows that the switches conduct at the top of the swing. At code 0 the 31 clear units load top to vss, which is why c_top_other is 0.37 pF there. The Q rows of the specification are judged by the trim bench from pulse pairs on the whole core, and these figures are the capacitance part of them. The array alone reads 314.4 fC at code 31 and fast_hot, under the 315 fC of that row, because the wiring across Cf that the drawn core adds was taken into the unit count. The extracted core adds 36.9 fF from in to out and about 16 fF from in to the sections, and the trim bench on it gives 331.6 fC at code 31 and fast_hot and 271.9 fC at code 0 and slow_cold (doc/notes/layout.rst). The schematic core without that wiring is therefore no longer a stand-in for the Q rows.

With the 70-unit array the bench was also run at 1.14 V and -20 C with slow transistors against bcs capacitors, and at 1.14 V and 85 C with fast transistors against wcs capacitors, on a copy of the generated deck with the corner libraries exchanged. The capacitance followed the MIM corner alone (0.7580 pF and 1.0928 pF at codes 0 and 31 with bcs, 0.9194 pF and 1.3257 pF with wcs).

Failures met
------------

============================================ ================================================ ============================
failure                                      cause                                            fix
============================================ ================================================ ============================
code 0 near 296 fC at slow_cold on the       59.9 fF of plate edges and wiring across Cf in   fixed part cut from 70 to
extracted core (estimate, at most 285)       the drawn core                                   64 units, then 66 once the
                                                                                              wiring was cut to 36.9 fF
============================================ ================================================ ============================
