Design review
=============

The plan was reviewed twice by reading and hand calculation before circuit work. The first review gave R1 to R9, the second S1 to S4. A third review, of the first cut's results and of the change that followed for the noise at the decision, gave T1 to T10. A fourth review, of the built specification and of the changes that followed, gave U1 to U8 and V1 to V5. A fifth review, of the fitted-line calibration, gave W1 to W4 and X1 to X5, and a last one, of the release timed by the logic, Y1 to Y3. The rows below hold those that are built. U8, V1, V2, W1, W2 and X1 to X5 belong to the power-down mode, the start-up and noise checks and the read-back of the calibration, which are not built yet, and are not listed. Each case below was run where its part exists. Figures name the bench that printed them in the signoff run of ``make test`` on a clean clone, at typ, slow_cold and fast_hot in that order for R to T and at typ, slow_cold, slow_hot and fast_hot for the U to Y rows (commit 47764cc for U1, U7, V4, V5, W3, W4 and Y1 to Y3, commit f971ea3 for the rows before them). Benches that hold the integrator core simulate its extraction from the layout, and the other blocks are schematics with estimated wire loads. Figures from scratch copies or from earlier cells say so. T7 describes the analog release delay that Y2 replaced. Z1 came from a later run of the core's schematic, and its figure from the clean-clone run at commit 1ab0ebc.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 32 25

   * - id
     - failing case
     - severity
     - fix, or reason for none
     - test or run
   * - R1
     - A mirror output turned off through its cascode moves about 0.5 pC of gate charge, and the shared gate line then takes 60 us to recover, so a cal1 to cal4 swap reads Q about 15 % high.
     - serious
     - Every output unit stays on. A pair of minimum NMOS switches above each cascode steers its current into out or into vdd.
     - Row mirror_steering_charge (mirror_steer): worst window 0.0049, 0.0020 and 0.024 % against 0.1 %.
   * - R2
     - The gate line charges from 100 nA in up to 1 ms after power-up, so a bench started from a supply ramp would measure an unbiased channel.
     - serious
     - Benches start from the DC operating point with fclk low. The start-up bench ramps the supply and the reference and times the settling.
     - Row startup_settling (startup): 111, 163 and 125 us against the 1 ms release of rst_n. Row linearity_repeat (linearity): -0.00008, -0.00007 and -0.00001 %.
   * - R3
     - A comparator delay that falls with the ramp slope reads as a Q error in every pulse pair, 1.3 % to 1.6 % for the plan's 100 ns.
     - serious
     - The first comparator stage was made fast enough that the delay at 0.1 V/us minus the delay at 0.4 V/us stays under 5 ns. The offset's Vos/slope part has the form of Q/I and is trimmed with Q.
     - Row comparator_slope_delay (comparator): 0.59, 1.76 and -0.30 ns. Row comparator_delay: 11.3, 13.2 and 9.9 ns at 0.05 V/us. The model carries the delay beyond the static trip as a - b/sqrt(slope) from the cal bench's slope run, and the comparator and OTA offsets from its seeded draws. Rows q_calibrated_low and q_calibrated_high (cal, model): 295.0 to 305.7, 293.3 to 304.9 and 293.6 to 304.9 fC over 1000 draws.
   * - R4
     - One synchroniser puts both pulse edges on rising clk edges, so dN steps by 20 ns and the search can end two codes off.
     - serious
     - One synchroniser on each clk edge, the two counts added.
     - Logic bench (``python3 -m biglum.logic``): one pulse lengthened in 1 ns steps over 30 ns at two random clk phases reads a step of exactly one every 10 ns, and 200 model draws, 32 best codes and 48 release phases match the Python search exactly. Row logic_failures 0. The planted fault rise_count_twice (20 ns steps) gives 1925 failures.
   * - R5
     - The SAR search truncates, so at the bcs corner a reading 0.6 % high ends two codes low.
     - serious
     - One corrective pair at the code the search did not measure last, the nearer code kept, t0 from its pair.
     - Logic bench: every best code from 0 to 31 (noise free) ends on it, and row logic_code_error reads 1 LSB over the model's draws with random rst_n phases, logic_frames 13. cal at all three corners: cal_frames 13, cal_code_error 1, 1 and 2 LSB (the fast_hot miss comes from noise and the 10 ns count at midway crossings, doc/notes/model.rst), q_core_at_model_code 297.6, 300.5 and 297.8 fC at the model's codes 13, 7 and 21.
   * - R6
     - At the plan's minima the reset loop has 46 to 54 degrees of phase margin against 55.
     - serious
     - The zero resistor (rppd, 1.07 kohm) cancels the pole of the 29 pF load. The reset switch is 55 ohm at slow_cold, with a trailing NMOS and a PMOS that cancel the release charge. Since T1 the boost capacitor sets the reset loop (2.4 MHz).
     - Row ota_phase_margin (ota_pm, extracted core): 72.8, 91.8 and 67.8 degrees, and 67.7 at worst over 10 draws at each corner. The first cut gave 77.9, 84.9 and 67.9, and 77.1, 83.2 and 67.5 with the switch resistance raised 30 % on a scratch copy. Rows switch_resistance and switch_injection (switch): 29.7, 54.5 and 19.2 ohm, 0.08, 0.08 and 0.66 fC.
   * - R7
     - Gate tunnelling of the OTA input pair can put 0.4 nA to 3 nA onto the input node at fast_hot, which leaves a 1 % residual and shifts the calibrated Q.
     - serious
     - The input pair (now 128/0.5 a side for T1) is held in area, the switch PMOS well sits on a, and the mirror switches are minimum size, so the input node stays under 0.3 nA.
     - Row input_leakage (input_leak): 59.8, 18.5 and 224 pA (OTA 191 and switch 34.2 at fast_hot). The model carries the measured leakage, and its ambient sweep holds 3 % up to 1.0, 1.1 and 1.0 nA of dark and ambient current (cal, ambient_limit_na).
   * - R8
     - 103 units of 11.5 fF leave code 31 at bcs only 1 fC above 315 fC.
     - minor
     - 70 fixed and 31 trim units of 12 fF in the first cut. The drawn core put 60 fF across Cf, later cut to 29 fF, and the fixed part is now 68 units (doc/notes/layout.rst, doc/notes/cf_array.rst).
     - Rows q_lowest_code and q_highest_code (trim, extracted core): 249.7 and 364.4 fC at typ, 271.9 and 397.9 fC at slow_cold, 228.2 and 331.6 fC at fast_hot. Over 10 draws at each corner, 274.7 fC at worst at code 0 and 330.3 fC at code 31.
   * - R9
     - Release samples the OTA noise in reset onto the photodiode, and the integrator multiplies it by Cpd/Cf = 28, which misses the stretch row.
     - minor
     - The noise bench adds the sampled term to the .noise result in integration. The tapered reset of T1 lowers it.
     - timing_noise (noise, estimate): 0.318, 0.273 and 0.374 % of PW, an unmet stretch row (0.60, 0.55 and 0.66 % in the first cut).
   * - S1
     - At 2 mV of noise at the decision one Q reading carries 0.75 LSB rms, and about one calibration in 40 ends two codes off. The budget had no noise term.
     - serious
     - Held: the noise bench gave 1.80 mV at typ. A binding project row limits the noise at the decision to 0.8 mV (0.3 LSB a reading). The model must apply timing noise to every calibration pulse. See T1.
     - Row decision_noise (noise), pending. Model pending.
   * - S2
     - The thin-oxide mirror units tunnel gate current that all comes from iref, so the mean ratio falls while the sigma rows do not see it.
     - serious
     - Held: 4.4 nA at typ and 18.5 nA at fast_hot on the gate line. A source follower driven from the reference node now supplies the gate line, compensated by 6 pF on iref.
     - Rows mirror_1x_ratio and mirror_4x_ratio (mirror): 0.99994, 0.99988 and 1.0003. Row mirror_follower_overshoot (mirror_steer): 0.11, 0.43 and 5.8 %.
   * - S3
     - With 10 MHz of GBW the OTA lag builds up after release, so the 500 nA pulse is 51 ns short and the fit leaves 2.5 % (1.3 % weighted).
     - serious
     - Held for the plan. The OTA now has at least 15 MHz at every corner, and the fit weights each point by 1/PW.
     - Row ota_bandwidth (ota): 21.8, 21.7 and 21.9 MHz, and 21.5 MHz at worst over 10 draws at each corner. Rows pw_residual and t0 (linearity, extracted core): 0.108, 0.062 and 0.193 % and 0.76, 0.84 and 0.69 us.
   * - S4
     - The three core leaves would be drawn and extracted apart, so wiring between them (12 fF across Cf is 1.2 % of Q) never reaches the extracted-core rows.
     - moderate
     - The core is one level (cells/core.spice), drawn, checked and extracted as one cell by layout/core.py and signoff/core.toml.
     - signoff/core.toml: DRC clean, LVS match. The extraction puts 36.9 fF of wiring and plate fringe from in to out. Every bench that holds the core simulates that extraction.
   * - T1
     - The noise at the decision is 1.66 to 1.97 mV. A model of the search over 10,000 draws ends 2 to 3 LSB from the best code in 0.7 % to 2.6 % of draws at 1.8 mV, so cal_code_error fails over 1000 draws.
     - serious
     - A tapered reset: while the reset switch holds, a 67 pF boost capacitor (eight times the Miller capacitor) joins the compensation and the reset loop crosses at 2.4 MHz. The input pair went from 48/0.25 to 128/0.5, which cut its flicker noise power 3.9-fold at 1 kHz, and vbp is filtered in the OTA. The row is still missed, and the remedy that the short benches favour is listed under T10.
     - Row decision_noise (noise, extracted core): 0.940, 0.807 and 1.104 mV against 0.8 mV, pending with its attempts in doc/notes/ota.rst. The model's calibration with each pulse's noise (cal, 1000 draws): cal_code_error 1, 1 and 2 LSB, pending with three attempts in doc/notes/model.rst, and calibrated Q within 293.3 to 305.7 fC at every corner.
   * - T2
     - ``signoff sim ... trim --samples 8`` at typ stopped in 2 of 8 draws with "Timestep too small ... node vcm" on the last steering edge.
     - serious
     - The stop came from the bench, not from a device. Its 10 ns steering ramps held a kit buffer at its input threshold while a step carried the buffer, the mirror's steering inverters and the ten switches through their transition, and the solution went to nan. The trim bench and the cal command now drive steering and trim with 0.1 ns edges, as the logic's flops will. No option was added (doc/notes/channel.rst).
     - Rows q_lowest_code_mismatch and q_highest_code_mismatch (trim, extracted core, 10 draws at every corner): every draw simulated, 274.7 fC at worst at code 0 and 330.3 fC at code 31. The crossings ran to their ends too.
   * - T3
     - The bias cell's 1 um2 and 4 um2 units spread the OTA supply from 360 to 466 uA and its bandwidth from 17.3 to 20.5 MHz over 20 draws.
     - moderate
     - The bias reference is four 2/8 segments, its copy 25.3/8, the NMOS unit 8/8 and the PMOS diode eight 4/1 fingers, for under 1 % current sigma in every copy (doc/notes/bias.rst). A low-pass on the bias sink's gate keeps the comparator's trip off vbp.
     - 20 draws of the ota bench at typ: supply sigma 0.80 % and bandwidth sigma 0.83 % (doc/notes/bias.rst). Rows ota_bandwidth_mismatch and ota_phase_margin_mismatch (10 draws at every corner): 21.5 MHz and 67.7 degrees at worst.
   * - T4
     - Only gm/ID tables existed, and the comparator's slope delay was found by trial.
     - moderate
     - sizing/delay.py writes the comparator's delay tables against ramp slope and tail current at the three corners, and the comparator's size comments cite them.
     - ``make tables``, sizing/tables/comparator_delay_*.csv. Row comparator_slope_delay: 0.59, 1.76 and -0.30 ns.
   * - T5
     - fit_q_t0 given a NaN width failed inside LAPACK instead of with a clear error.
     - minor
     - fit_q_t0 and q_from_pair refuse non-finite currents and widths.
     - tests/test_fit.py, with a NaN and an infinite width and current.
   * - T6
     - Across the Miller capacitor the boost capacitor would share the zero resistor, whose path gm1 Rz of about 0.8 keeps about 13 MHz of noise bandwidth.
     - serious
     - The boost capacitor hangs from the first-stage output through its own 12/0.13 NMOS switch, about 1/gm2, and not through the zero resistor. A 2/0.13 NMOS ties its switched plate to out while boost is low.
     - Bench ota_pm (extracted core): loop gain at 10 MHz 0.254, 0.270 and 0.287, under 0.3. With bcs passives at slow_cold a scratch run read 0.325 (doc/notes/ota.rst).
   * - T7
     - With the boosted loop at 2.65 MHz the trailing NMOS opened 112 ns after the main one, which would leave about 6 fC on the input node.
     - moderate
     - The release delay capacitor doubled, so the trailing devices open 430 ns to 620 ns after the main NMOS, more than six loop time constants (387 ns at fast_hot). Boost falls one inverter after the trailing gate, so the boost capacitor leaves after them.
     - Row switch_injection (switch): 0.08, 0.08 and 0.66 fC. Row core_release_charge (signoff/core.toml, extracted core alone): 0.15, 0.35 and 0.42 fC. Row t0: 0.76, 0.84 and 0.69 us.
   * - T8
     - The VCM source noise enters as the OTA's input noise, with gains of 28 and 29, and was not counted.
     - moderate
     - The noise bench keeps the 1 kohm VCM source resistor noisy in both of its copies.
     - Row decision_noise includes it. The VCM source noise that the channel needs goes into the datasheet, which is not written (pending datasheet).
   * - T9
     - The estimate integrated the reset copy from 1 kHz and the integrating copy unweighted from 80 kHz, at 50 nA only.
     - moderate
     - biglum/noise.py forms two terms for each pulse: the reset spectrum high-passed at the integrating loop's bandwidth, times 28, and the ramp spectrum weighted by 2 (1 - cos 2 pi f T), for the 100 nA and 400 nA pulses and for 50 nA.
     - tests/test_noise.py checks the weighting on white and 1/f spectra with closed-form answers, and refuses missing, garbled and non-finite spectra.
   * - T10
     - The sampled ramp start was rejected for a ramp that starts at release. It starts when the trailing devices open, so the remedy stays open.
     - moderate
     - Both remedies were weighed on the noise bench (doc/notes/ota.rst). The tapered reset was built and reads 0.974, 0.837 and 1.157 mV on the schematic. The sampled ramp start, estimated from the same spectra with the boost held off and 0.35 or 0.15 of the frozen term left, would read 0.77, 0.71 and 0.86 mV or 0.63, 0.58 and 0.70 mV, and with the boost kept 0.65, 0.59 and 0.74 or 0.60, 0.55 and 0.67 mV. It changes the comparator, ctrl and the top level, needs its own review, and is not built.
     - Estimate only. decision_noise stays pending.
   * - U2
     - cal_code_error read 2 LSB at fast_hot. 2 to 6 draws of 1000 ended two codes from the best over draw seeds 7 to 16, and the search still missed with the noise scaled to 0.5 mV, because one 10 ns count is 0.4 LSB.
     - serious
     - The final code from a least-squares line through the five SAR readings, one pair at the fitted code for t0, and the line fitted again through all six readings. Running sums and one shared adder in the logic, no multiplier.
     - Row cal_code_error (cal, model): 1 LSB at all four corners, no draw 2 LSB away. Row logic_code_error: 1 LSB. biglum/search_study.py over seeds 7 to 16: no draw 2 LSB away at any corner, and 18 of 10000 at fast_hot with the noise doubled (doc/notes/model.rst).
   * - U3
     - make cosim ran nothing and exited 0, because a merge dropped its rule. clk through kit inverters cost about 38 s of CPU per us. With 0.1 ns bridge edges a run stopped with Timestep too small at node vcm, and the wrapper read only stdout.
     - serious
     - The rule restored. clk is a digital source into d_cosim. The steering and trim bridges have the edges of the kit buffer. ngspice's stderr is read for errors.
     - make cosim at typ: code 17 in 13 frames, Q 299.23 fC, t0_count 72, failed low, 171 s of ngspice CPU; with rst_n at 1 ms the same result (doc/notes/cosim.rst). tests/test_cosim.py on the wrapper's parsing.
   * - U4
     - The model took Q as a line between codes 0 and 31, while code 16 reads 0.24 to 0.37 LSB above it and the 15 to 16 step about 0.82 LSB.
     - moderate
     - The cal bench measures pairs at codes 0, 15, 16 and 31, the model's Q per code follows the binary array through them, and the best code of the sweep comes from that Q.
     - Cal bench at four corners: code 16 lies 0.13 to 0.25 LSB below the line and the MSB step is 0.81 to 0.85 LSB (q16_above_line_lsb, step_15_16_lsb). tests/test_model.py and tests/test_cal.py. The datasheet's Q against code curve with the measured points.
   * - U5
     - One 5 ns glitch on fclk caught by a clk edge ended calibration at once with trim 16, and done rose with only t0_count 255 to tell it.
     - moderate
     - A frame with no valid reading is measured once more with the sums kept. A second one ends calibration with the new output failed high, trim 16 and t0_count 255.
     - Logic bench, 329 cases: rst_n low 100 ns mid-pulse, an fclk glitch in every frame position, pw stuck high and stuck low for three frames, one wild reading in every frame position. logic_failures 0, and one listed miss (a 100 nA reading 40 % long whose dN stays inside its window, doc/notes/logic.rst). The reset test fails on an unknown failed. Row cal_failed_draws: 0 at every corner.
   * - U6
     - biglum/bench.py accepted a pulse that the fall of fclk ended as a valid width, so a pair row could pass on a pulse with no trip.
     - moderate
     - frame_pulses requires the trip column and a rise of trip inside each pulse, except for the inputs of the range run that are known not to trip.
     - tests/test_posts.py: a pulse ended by fclk and a pulse whose trip comes late both fail.
   * - V3
     - A restart of the whole search after a failed reading in the thirteenth frame would end at frame 25, against 14.
     - serious
     - Only the failed frame is repeated, once, with the sums kept. A dN outside 150 to 330 half periods counts as a failed reading, so no wild value reaches the fit.
     - Row logic_frames: 14 over every case, including a missing pulse and a wild reading in every frame position.
   * - U1
     - At ss, 85 C, 1.14 V and wcs passives, inside the specified ranges, the starved PMOS delay of the trailing release took 869 ns and t0 read 1.154 us against 1 us. At ff, -20 C, 1.32 V it took 309 ns, under six time constants of the boosted loop.
     - serious
     - The fourth corner slow_hot in the limits, and in signoff/core.toml. The release delay out of the analog (Y2): the logic times the trailing release, so no analog delay remains to bound.
     - Row t0 (linearity, ext.): 0.221, 0.205, 0.258 and 0.237 us. Row release_settling (switch): six time constants 399, 403, 513 and 392 ns at typ, slow_cold, slow_hot and fast_hot against the count's 560 ns. make crossings on the cells of commit bff5a39, fast_cold among its five corners: t0 0.191 us to 0.247 us, six time constants 310 ns to 480 ns (doc/notes/channel.rst).
   * - U7
     - The extracted core put 36.9 fF of wiring across Cf (3.6 %), which does not follow the MIM corner, and the OTA's input drains and tail coupled 10 fF to 18 fF each onto the input node.
     - minor
     - The core redrawn: one top-plate stub a Cf unit onto paired buses over vss strips, rows 12 um apart, and the input pair's in bar on top over vcm. 28.3 fF remain, of which about 19 fF lie in the fixed units' own plate edges and 6.5 fF in the switch's finger metal, so no routing of these devices reaches 1 %. The input drains fell to 7.7 fF and 1.6 fF, the tail to 14.1 fF, most of it inside the PCells.
     - Row wiring_in_out_pct (signoff/core.toml, coupling bench on the extraction): 2.90 (28.4 fF) % against 1 %, unmet and on signoff/pending with its attempts (doc/notes/layout.rst).
   * - V4
     - The fourth corner added about 30 CPU minutes to the 115 that CI took, so a 2-core machine would take over 75 minutes.
     - moderate
     - The project's own mismatch rows run at typ and at the one corner where each is worst, on one-pair decks of their own; new benches are short transients.
     - The CPU line of .ci/run, 130.7 CPU minutes in the clean-clone run (README). The draws' figures at the corners no longer run are in doc/notes/channel.rst.
   * - V5
     - A release delay from the 100 nA reference is nearly constant over the corners, while the boosted loop is slowest hot with wcs capacitors, where six time constants need about 470 ns.
     - minor
     - The logic's count of 28 clk cycles (560 ns) holds at every corner, and a row holds six loop time constants under it at each.
     - Row release_settling (switch): 399, 403, 513 and 392 ns.
   * - W3
     - A clean-clone CI took 193 CPU minutes on another machine where the project's own run recorded 128. The trim bench's 34 runs took 96 of 164 minutes of simulation.
     - moderate
     - The trim draws run on one-pair decks of 33 us at a 100 ns maximum step, at typ and the worst corner of each row. The nominal trim deck ends at 113 us.
     - A draw takes about a third of an old draw (doc/notes/channel.rst). The CPU line of .ci/run, 130.7 CPU minutes here.
   * - W4
     - t0_count is stored once, but t0 moved after calibration: 2.2 ns/C and 0.68 ns/mV at tt, mostly the starved release delay, so 10 C of warming read the current 3.7 % low at 500 nA.
     - serious
     - The release delay out of t0: the trailing release timed by the logic in clk cycles, and pw raised with it. Drift rows for t0 over temperature and supply.
     - Rows t0_drift_temp and t0_drift_supply (drift, ext.): 0.47, 0.52, 0.53 and 0.46 ns/C and 0.021, 0.020, 0.065 and 0.012 ns/mV at typ, slow_cold, slow_hot and fast_hot. The datasheet's recalibration rule.
   * - Y1
     - With the release out of t0, the OTA's lag remains and drifts about 0.6 ns/C, because the reference fixes the tail current while the input pair's gm falls.
     - serious
     - The drift row at 1.0 ns/C. The tail that holds gm flat (a PTAT share of the bias) is not built, because the row is met.
     - Row t0_drift_temp: 0.47, 0.52, 0.53 and 0.46 ns/C.
   * - Y2
     - A release buffered from the analog delay ramp sat in the first inverter's high-gain region for 70 ns to 100 ns, where ground bounce could make pw rise twice, and the trailing NMOS and the buffer switched 20 ns to 30 ns apart.
     - serious
     - No analog delay: release from the logic drives the trailing gate through a NAND2 with rst_bar, the cancelling PMOS and the boost through inverters after it, and pw through ctrl's AND3. The cancelling PMOS went from 10 um to 11 um for the sharp edge.
     - Row switch_injection (switch): 0.03, 0.18, 0.07 and 0.20 at typ, slow_cold, slow_hot and fast_hot fC. Row core_release_charge (signoff/core.toml, extracted core): 0.08, 0.09, 0.002 and 0.34 fC. Every frame of the benches gives one pw pulse that the trip ends (biglum/bench.py's frame check).
   * - Y3
     - A pw that started at an analog delay after fclk moved its phase on the 10 ns count grid with the supply, up to 10 ns after calibration, which no analog row can see.
     - serious
     - fclk divided from clk, and release timed by the logic a fixed count after its synchronised rise of fclk, so pw starts on the clk grid at one phase. The datasheet says so.
     - Logic bench: release at its count after every rise of fclk, across clk phases, rst_n releases and fclk glitches (logic_failures 0 over 332 cases and 4999 release rises, logic_frames 14). make cosim at typ (commit c72ccd3): every pw pulse rises 0.22 ns after the logic's release, code 17 in 13 frames, Q 299.02 fC.
   * - Z1
     - Code 31 on the core's schematic, which cannot carry the wiring across Cf, read 315.08 fC at ff, -20 C, 1.32 V, bcs.
     - minor
     - Fixed part of Cf at 68 units.
     - Rows q_*_code_schematic (trim_schematic): 321.6 fC there.
