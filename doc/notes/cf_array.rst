Trim capacitor array
====================

The array is the feedback capacitor Cf of the integrator. It has 68 fixed cap_cmim units from top to bot and five binary trim sections of 1, 2, 4, 8 and 16 units, 99 units in all. The top plate (PLUS) of every unit is on top, which is the input node. The bottom plates of a section switch to bot when its trim bit is set and to vss when it is clear, so a clear section loads the input node but takes no part in Q.

Design
------

A unit is 2.77 um square, 11.95 fF at typical with the kit's fringe term. Groups of eight units are a local subcircuit (cf_eight), and every unit is its own instance. The fixed part is eight such groups and four single units.

The fixed part was first 70 units, which with the first cut's wire-load estimates gave about the same margin to the code 0 and code 31 limits at their worst corners (3.3 % and 4.1 %). The drawn core put 59.9 fF of plate edges and wiring between top and bot, which raised Q by about 6.5 % and took code 0 past 285 fC at slow_cold, so the fixed part was cut to 64 units. The layout then took the in to out wiring down to 35.6 fF (doc/notes/layout.rst), which left 7.4 % of margin at code 0 and slow_cold but only 3.2 % at code 31 and fast_hot, so two units went back in. That count of 66 took the drawn core's wiring into account, and the core's schematic then sat on the code 31 limit (see Failures met below), so the fixed part is now 68 units, which fill the whole common-centroid block. The trim range is held on both views. Code 31 is lowest on the schematic, without the wiring, and code 0 is highest on the extracted core, with it.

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

The bench cf_array holds top and bot at vcm, drives top with a 100 kHz AC source and reads the capacitance to bot from the current into bot and the total from the current out of top. The trim bits come through kit buffers. Q is C (vth - vcm) with vth - vcm = 0.3 V. The MIM corner follows the transistor corner (wcs at slow_cold, bcs at fast_hot). The figures below are of the schematic with 68 fixed units and no wiring, from ``signoff sim signoff/biglum.toml cf_array`` at commit 1ab0ebc. No row reads this bench, so the signoff run leaves it out.

===================== ======== ======== ========= ======== ======== ================
figure                unit     typ      slow_cold slow_hot fast_hot specification
===================== ======== ======== ========= ======== ======== ================
c_code0_pf            pF       0.8128   0.8909    0.8912   0.7347
c_code16_pf           pF       1.0040   1.1005    1.1009   0.9075
c_code31_pf           pF       1.1833   1.2970    1.2975   1.0696
c_code31_high_pf      pF       1.1833   1.2970    1.2975   1.0696
c_top_other_code0_pf  pF       0.371    0.406     0.406    0.335
c_top_other_code31_pf pF       0.000    0.000     0.000    0.000
q_code0_fc            fC       243.8    267.3     267.4    220.4    at most 285
q_code16_fc           fC       301.2    330.2     330.3    272.3
q_code31_fc           fC       355.0    389.1     389.3    320.9    at least 315
===================== ======== ======== ========= ======== ======== ================

c_code31_high_pf is code 31 with bot at vth + 0.05 V, which shows that the switches conduct at the top of the swing. At code 0 the 31 clear units load top to vss, which is why c_top_other is 0.37 pF there. The Q rows of the specification are judged from pulse pairs on the whole core, and these figures are the capacitance part of them. The trim bench and its mismatch decks read the extracted core, which adds 29.0 fF from in to out (doc/notes/layout.rst). The trim_schematic bench (biglum/trim_schematic.py) reads the core's schematic from one pulse pair at codes 0 and 31, at the four corners and at fast_hot moved to -20 C. In the clean-clone run at commit 1ab0ebc:

=============================== ======== ========= ======== ======== ================= =============
Q (fC)                          typ      slow_cold slow_hot fast_hot fast_hot at -20 C specification
=============================== ======== ========= ======== ======== ================= =============
code 0, extracted core          254.5    277.8     278.4    231.5                      at most 285
code 31, extracted core         368.2    402.8     402.4    333.9                      at least 315
code 0, schematic core          246.2    269.4     270.2    223.4    221.8             at most 285
code 31, schematic core         356.2    390.7     390.5    322.0    321.6             at least 315
=============================== ======== ========= ======== ======== ================= =============

The margins are 2.3 % at code 0 on the extracted core at slow_hot (279.5 fC at worst in its 10 draws) and 2.1 % at code 31 on the schematic core at fast_hot and -20 C. The extracted core was not run at that point.

With the 70-unit array the bench was also run at 1.14 V and -20 C with slow transistors against bcs capacitors, and at 1.14 V and 85 C with fast transistors against wcs capacitors, on a copy of the generated deck with the corner libraries exchanged. The capacitance followed the MIM corner alone (0.7580 pF and 1.0928 pF at codes 0 and 31 with bcs, 0.9194 pF and 1.3257 pF with wcs).

Failures met
------------

============================================ ================================================ ============================
failure                                      cause                                            fix
============================================ ================================================ ============================
code 0 near 296 fC at slow_cold on the       59.9 fF of plate edges and wiring across Cf in   fixed part cut from 70 to
extracted core (estimate, at most 285)       the drawn core                                   64 units, then 66 once the
                                                                                              wiring was cut to 36.9 fF
code 31 at 315.08 fC on the core's schematic 66 units counted with the drawn core's 28 fF     fixed part 68 units, 321.6
with fast transistors, -20 C, 1.32 V and bcs across Cf, which the schematic cannot carry,     fC there, rows on the
passives, and 315.53 fC at fast_hot (at      because LVS refuses ideal elements in a drawn    schematic core
least 315)                                   cell                                             (trim_schematic)
============================================ ================================================ ============================

The second failure was found with the trim_schematic bench on the cells of commit 6633572, which still had 66 fixed units (``signoff sim signoff/biglum.toml trim_schematic``), which read code 31 at 349.05, 382.87, 382.62 and 315.53 fC at typ, slow_cold, slow_hot and fast_hot and 315.075 fC at fast_hot moved to -20 C, against 315 fC. The six-frame trim deck on the schematic at that point read the same 315.075 fC, and the pair at a 20 ns maximum step or in the first two frames 315.08 to 315.09 fC, so the margin was under 0.1 fC however it was read. An earlier run at fast_hot had put seven of ten draws under 315 fC (doc/notes/channel.rst). Three mends were weighed:

- A wire-load estimate across Cf in the core's schematic. With a 28 fF capacitor from in to out in cells/core.spice, ``signoff run signoff/core.toml --only lvs`` failed with "the schematic holds ideal elements, which can't be drawn: cwiring", so the drawn core's schematic cannot carry it.
- 67 fixed units, about 318 fC by the unit step. Not drawn, because the odd unit breaks the point-symmetric pairs of the array and leaves under 1 % of margin.
- 68 fixed units in the two cut corners of the block, one pair more. The schematic reads 321.6 fC at the failing point, the extracted core 278.4 fC at code 0 and slow_hot (``signoff sim signoff/biglum.toml trim --corner slow_hot``, 270.7 fC before), DRC and LVS pass, and the wiring across Cf reads 29.0 fF, 2.89 % against 2.90 % before. In the clean-clone run at commit 1ab0ebc the decision noise read 0.933, 0.800, 0.952 and 1.098 mV against 0.938, 0.805, 0.958 and 1.104 mV before, and .ci/run took 129.0 CPU minutes, so none of the listed misses grew.
