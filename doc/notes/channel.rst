Channel benches
===============

The channel, trim, linearity, cal, noise, startup and input_leak benches run the whole channel or its input node with every block as transistors. This note keeps the failures met while they were brought up, with cause and fix.

Timestep too small at the trip
------------------------------

With ``reltol=1e-4 method=gear`` alone, linearity stopped at 176.6 us at typ and at 52.6 us at slow_cold, and the cal bench's code 0 and 31 pairs stopped at 45 us and 65 us, each with "Timestep too small ... trouble with node vcm". Every stop fell on a trip or a steering edge, when the reset switch closes onto 0.3 V across Cf and the OTA input pair slews. Copies of the slow_cold linearity deck were run with one change each. A larger or stiffer vcm network (100 ohm, 100 pF, no capacitor) and ``maxord=2`` still stopped, ``vntol=1e-5`` passed at typ but stopped at slow_cold, and ``trtol=1`` passed at both. The configuration now sets ``reltol=1e-4 method=gear vntol=1e-5 trtol=1`` for every simulation, and the cal command reads the same line from signoff/biglum.toml. The tighter truncation error costs about 20 % of CPU time on the linearity bench.

Noise operating point
---------------------

The first noise bench held the integrating copy at its operating point with a 1e15 ohm resistor from out to the input node. At typ and slow_cold the operating point failed gmin and source stepping and was found by ngspice's transient fallback, and the integration term read 0.055 mV against 0.58 mV at fast_hot, where the operating point had converged. A 1e12 ohm resistor failed the same way. With 1 Gohm (noiseless, a pole at 160 Hz, far below the 80 kHz lower bound of the integration) every corner converges directly, and the integration term reads 0.52, 0.47 and 0.59 mV. Once the OTA had its boost capacitor, the 1 Gohm copy converged to a second operating point with out at 1.2 V and the input node at 0.14 V, where the estimate reads 0.25 mV. The integrating copy is now held by a 1 TH inductor from out to the input node, which is a short at DC and open above 0.2 Hz, and the post biglum.noise fails any run whose copies sit more than 50 mV from vcm.

Measures in the channel deck
----------------------------

``.meas tran ... param=`` lines that combined two measures with a parameter failed with "insertnumber: fails" when the analysis ran from a .control block. The channel deck now measures in the .control block, takes vdd from the supply vector, and prints the figures with ``print``.
