Trim capacitor array
====================

The array is the feedback capacitor Cf of the integrator. It has 70 fixed cap_cmim units from top to bot and five binary trim sections of 1, 2, 4, 8 and 16 units. The top plate (PLUS) of every unit is on top, which is the input node. The bottom plates of a section switch to bot when its trim bit is set and to vss when it is clear, so a clear section loads the input node but takes no part in Q.

Design
------

A unit is 2.77 um square, 11.95 fF at typical with the kit's fringe term. The unit was chosen so that the code 0 and code 31 limits have about the same margin at their worst corners (3.3 % and 4.1 %). Groups of eight units are a local subcircuit (cf_eight), and every unit is its own instance.

Each section has a transmission gate to bot (NMOS 1/0.13, PMOS 2/0.13) and an NMOS 1/0.13 to vss. bot swings from 0.4 V to 0.75 V, where the NMOS has only 0.39 V of drive at slow_cold, so the PMOS half carries the upper part of the swing. The gate is at most 4.6 kohm over that swing at slow_cold, which with the 16-unit section is a 0.9 ns time constant. Two kit inverters per bit drive the switches from the static trim inputs.

The first cut carried wire load estimates of 20 fF on top and on bot, 2 fF to 10 fF on the section bottom plates, and 2 fF of coupling from top to bot. They were removed when the core was drawn. The extracted core has 61 fF from top to bot (doc/notes/layout.rst).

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

The bench cf_array holds top and bot at vcm, drives top with a 100 kHz AC source and reads the capacitance to bot from the current into bot and the total from the current out of top. The trim bits come through kit buffers. Q is C (vth - vcm) with vth - vcm = 0.3 V. The MIM corner follows the transistor corner (wcs at slow_cold, bcs at fast_hot).

===================== ======== ======== ========= ======== ================
figure                unit     typ      slow_cold fast_hot specification
===================== ======== ======== ========= ======== ================
c_code0_pf            pF       0.8387   0.9191    0.7583
c_code16_pf           pF       1.0299   1.1287    0.9311
c_code31_pf           pF       1.2092   1.3252    1.0932
c_code31_high_pf      pF       1.2092   1.3252    1.0932
c_top_other_code0_pf  pF       0.391    0.426     0.355
c_top_other_code31_pf pF       0.020    0.020     0.020
q_code0_fc            fC       251.6    275.7     227.5    at most 285
q_code16_fc           fC       309.0    338.6     279.3
q_code31_fc           fC       362.8    397.6     328.0    at least 315
===================== ======== ======== ========= ======== ================

c_code31_high_pf is code 31 with bot at vth + 0.05 V, which shows that the switches conduct at the top of the swing. At code 0 the 31 clear units load top to vss, which is why c_top_other is 0.39 pF there. The Q rows of the specification are judged by the trim bench from pulse pairs on the whole core, and these figures are the capacitance part of them.

The bench was also run at 1.14 V and -20 C with slow transistors against bcs capacitors, and at 1.14 V and 85 C with fast transistors against wcs capacitors, on a copy of the generated deck with the corner libraries exchanged. The capacitance followed the MIM corner alone (0.7580 pF and 1.0928 pF at codes 0 and 31 with bcs, 0.9194 pF and 1.3257 pF with wcs).

Open points
-----------

No design failure was met on this cell. The first unit size met both Q limits at every corner.


The figures are schematic values with the estimated wire loads of the first cut. The drawn array is common-centroid with a ring of dummy units (doc/notes/layout.rst).
