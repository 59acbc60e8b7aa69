# BIGLUM

BIGLUM is a self-calibrating current-to-pulse-width converter for the PPG photodiode channel of a wrist-worn health monitor, on IHP SG13G2 with sg13_lv devices at 1.14 V to 1.32 V and -20 C to 85 C. A capacitive TIA integrates 50 nA to 500 nA of photocurrent on a trimmed feedback capacitor Cf from VCM = 0.4 V, and a comparator ends the pulse when the output reaches Vth = 0.7 V, so PW = Q/I + t0 with Q = Cf (Vth - VCM). At power-up the calibration steers 100 nA and then 400 nA from an on-chip reference mirror into the input and trims Cf until Q is 300 fC. The difference of the two widths removes t0 from that measurement.

```
make run
make test
```

`make run` installs the Python packages, draws the core and simulates the channel at typical for three frames at 250 nA and trim code 16. It prints PW and power and writes build/channel.png. `make test` installs the same packages, runs the Python tests, draws the core (`make layout`), then runs `signoff run signoff/biglum.toml` over every bench at every corner and `signoff run signoff/core.toml` on the drawn core.

## Block diagram

```
                        +------------ reset_switch -------------+
                        |            (rst, release)              |
                        +-------------- cf_array ----------------+
 photodiode             |         (trim4..trim0)                 |
 28 pF, I  ----------- in ----(-) ota (+)---- vcm        out ----+----(+) comparator (-)---- vth
                        |                                                  |
 iref 100 nA -- mirror -+ (cal1: 1x, cal4: 4x, else dumped)               trip
                                                                           |
            ibias -- bias -- vbp (ota), vbn (comparator)      fclk ---->  ctrl <---- release
                                                                           |            |
        biglum_cal (SystemVerilog, clk 50 MHz) <---------------------------+ pw         |
           cal1, cal4, trim[4:0], release, t0_count, done, failed -----------------------+
```

While fclk is low the reset switch holds out at VCM. The rising edge of fclk opens the switch's main device, and the boosted reset loop takes its charge back through the trailing devices. The calibration logic raises release 28 clk cycles after its synchronised rise of fclk, which opens the trailing devices and raises pw, and out ramps up at I/Cf from that edge. The comparator trip ends pw and closes the switch at once, and fclk low clears the trip latch. Steering and trim change only while fclk is low. fclk must be divided from clk, so that release and the start of pw fall on the clk grid at one phase in calibration and in use.

| cell | file | function |
|---|---|---|
| ota | cells/ota.spice | Miller two-stage, PMOS input pair 128/0.5, cascoded, 8.4 pF cap_cmim with an rppd zero, a 67 pF boost capacitor in the compensation while the switch holds, filtered bias line, about 410 uA |
| comparator | cells/comparator.spice | two-stage, NMOS input pair, uncompensated, about 75 uA |
| reset_switch | cells/reset_switch.spice | main NMOS opened by rst, trailing NMOS and cancelling PMOS opened by release, 55 ohm at slow_cold, and the boost output that releases the boost capacitor after the trailing devices |
| cf_array | cells/cf_array.spice | 68 fixed and 31 binary trim cap_cmim units of 12 fF, bottom plates switched |
| mirror | cells/mirror.spice | low-voltage cascode NMOS mirror, every unit always on and steered, gate line driven by a follower |
| bias | cells/bias.spice | 100 nA into the 5 uA vbp and vbn units, sized for under 1 % current sigma, about 45 uA |
| ctrl | cells/ctrl.spice | trip latch, rst = not (fclk and not tripped) and pw = release and fclk and not tripped, in sg13g2_stdcell |

cells/core.spice (ota, reset_switch, cf_array) and cells/biglum.spice join the leaves. The core is drawn as one cell by layout/core.py (`make layout`) and is listed in signoff/biglum.toml with its layout, so every bench that instantiates it simulates the netlist that Magic extracts from build/layout/core.gds. The trim_schematic bench (biglum/trim_schematic.py) joins the core's schematic to the leaf cells instead, and holds the trim range on that view, which carries no wiring across Cf. signoff/core.toml checks the drawn core with DRC, LVS, extraction, a release-charge row on the extracted core alone and the project's own measurement of two of the kit's rules (biglum/rules.py). The transistor benches drive the trim and steering pins from sources, as the calibration logic would.

The calibration logic biglum_cal (rtl/biglum_cal.sv) is synthesisable SystemVerilog: a two-flop synchroniser on fclk, the release output 28 clk cycles after the synchronised rise of fclk, one synchroniser on each clk edge for pw with the two counts added, a five-step SAR search whose readings give a least-squares line, one pair at the line's code, and t0_count from that pair. A frame without a valid reading is measured once more, and a second one ends calibration with the failed output high. doc/datasheet.rst gives its ports and sequence. Its self-checking testbench and reset test run in Icarus around the model (`python3 -m biglum.logic`, doc/notes/logic.rst), and the stock OpenROAD flow takes it to a routed block on sg13g2_stdcell (`make flow`, doc/notes/flow.rst).

The model (biglum/model.py, doc/notes/model.rst) describes the channel at one corner as PW = Q(code)/I + t0 + d(I) with a 10 ns count, and takes every parameter from transistor runs that the cal bench (biglum/cal.py) makes at that corner on the extracted core. The cal bench runs the logic's search in the model over 1000 seeded mismatch draws and then measures the core at the model's code.

![core layout](doc/core_layout.png)

doc/core_layout.png is generated by `make layout-picture` (layout/render.py).

![out and pw at 250 nA](doc/channel.png)

doc/channel.png is generated by `make run` (biglum/plot.py).

## Results

Every figure below comes from the run of `.ci/run` on a clean clone with an empty HOME, at commit 1ab0ebc, which ran the tests (346 passed) and then `make test` (`signoff run signoff/biglum.toml -j 8` and `signoff run signoff/core.toml -j 8`), in 25.6 minutes of wall time and 129.0 minutes of CPU (127.8 user, 1.2 system, as .ci/run prints it) on 8 cores. The clean-clone run at commit 411a0a7 printed the same figures in 119.0 CPU minutes (117.9 user, 1.1 system) and 23.6 minutes of wall time. Three earlier clean-clone runs on this machine, of the same benches without trim_schematic and with 66 fixed Cf units, took 130.7, 147.6 and 162.9 CPU minutes (commits 47764cc, 1b41526 and 35e25a7), so the machine's speed moves by a quarter between runs, and the last was over the budget of 150 CPU minutes. That budget is listed as unmet in signoff/pending (ci:cpu_minutes). The five trim_schematic runs take about 3.3 CPU minutes (39 s each with `signoff sim`). An earlier commit of the same work took 1.5 times as long on another machine, where this run would take about 200 minutes, or about 100 minutes of wall time on 2 cores. Benches that hold the core simulate its extraction (ext. in the tables), and the comparator, mirror, bias and ctrl are schematics with estimated wire loads and the kit's junction areas (sch.). signoff's own table calls every row of biglum.toml "on the schematic", also those whose run folder holds the core extracted by Magic (cells.spice begins that core with `* core, extracted by Magic`). Model figures come from biglum/model.py with its parameters from the cal bench's transistor runs at that corner.

| row | limit | typ | slow_cold | slow_hot | fast_hot | bench, source |
|---|---|---|---|---|---|---|
| q_calibrated_low, 1000 draws (fC) | at least 291 | 295.9 | 294.4 | 295.1 | 295.5 | cal, model |
| q_calibrated_high, 1000 draws (fC) | at most 309 | 303.3 | 303.6 | 303.8 | 303.3 | cal, model |
| cal_frames | at most 14 | 13 | 13 | 13 | 13 | cal, model |
| cal_code_error (LSB) | at most 1 | 1 | 1 | 1 | 1 | cal, model |
| q_core_at_model_code (fC) | 291 to 309 | 298.1 | 302.0 | 298.3 | 300.3 | cal, ext., model codes 12, 6, 5 and 21 |
| model_agreement, PW at 100 nA (%) | -2 to 2 | 0.106 | 0.054 | 0.052 | 0.020 | cal, model against ext. |
| channel_pulse, PW at 250 nA, code 16 (us) | 1.164 to 2.236 | 1.469 | | | | channel, ext. |
| power of the analog channel at 250 nA, biglum_cal not included (uW) | at most 770 | 602.3 | | | | channel, ext. |
| q_lowest_code (fC) | at most 285 | 254.5 | 277.8 | 278.4 | 231.5 | trim, ext. |
| q_highest_code (fC) | at least 315 | 368.2 | 402.8 | 402.4 | 333.9 | trim, ext. |
| q_untrimmed, code 16 (fC) | stretch | 312.6 | 341.9 | 341.7 | 283.6 | trim, ext. |
| pw_residual (% of PW) | at most 1.5 | 0.142 | 0.088 | 0.196 | 0.245 | linearity, ext. |
| t0 (us) | at most 1 | 0.217 | 0.201 | 0.253 | 0.233 | linearity, ext. |
| ota_phase_margin (deg) | at least 55 | 72.7 | 91.6 | 76.8 | 67.7 | ota_pm, ext. |
| mirror_1x_sigma, 100 samples | at most 0.003 | 0.00157 | | | | mirror, sch. |
| mirror_4x_sigma, 100 samples | at most 0.003 | 0.00123 | | | | mirror, sch. |
| mirror_compliance_1x (%) | -0.3 to 0.3 | -0.014 | -0.008 | -0.018 | -0.048 | mirror, sch. |
| mirror_compliance_4x (%) | -0.3 to 0.3 | -0.014 | -0.008 | -0.018 | -0.048 | mirror, sch. |
| timing_noise at 50 nA (% of PW), estimate | stretch, at most 0.3 | 0.316 | 0.271 | 0.322 | 0.372 | noise, ext., unmet |
| logic_failures | 0 | 0 | | | | logic |
| logic_frames | at most 14 | 14 | | | | logic |
| logic_code_error (LSB) | at most 1 | 1 | | | | logic |
| logic_reset_unknowns | 0 | 0 | | | | logic, reset test |
| flow_violations | 0 | 0 | | | | flow |
| flow_setup_slack (ns), slow and fast, 5 % derate | at least 0 | 8.640 | | | | flow |
| flow_hold_slack (ns), slow and fast, 5 % derate | at least 0 | 0.099 | | | | flow |

The project adds rows of its own for the cases of the design review (doc/design_review.rst). The mismatch rows give the least and greatest of 10 seeded draws at typ and at the one corner where each row is worst; their draws at the other corners are recorded once in doc/notes/channel.rst.

| project row | limit | typ | slow_cold | slow_hot | fast_hot | bench, netlist |
|---|---|---|---|---|---|---|
| q_lowest_code_mismatch (fC) | at most 285 | 253.2 to 255.4 | not run | 277.1 to 279.5 | not run | trim_code0, ext. |
| q_highest_code_mismatch (fC) | at least 315 | 366.2 to 369.6 | not run | not run | 332.1 to 334.9 | trim_code31, ext. |
| q_untrimmed_spread, code 16 (sigma/mean) | stretch | 0.0028 | 0.0030 | not run | not run | trim_code16, ext. |
| q_lowest_code_schematic (fC) | at most 285 | 246.2 | 269.4 | 270.2 | 223.4 | trim_schematic, sch. core |
| q_highest_code_schematic (fC) | at least 315 | 356.2 | 390.7 | 390.5 | 322.0 | trim_schematic, sch. core |
| q_lowest_code_schematic_fast_cold, fast_hot at -20 C (fC) | at most 285 | | | | 221.8 | trim_schematic, sch. core |
| q_highest_code_schematic_fast_cold, fast_hot at -20 C (fC) | at least 315 | | | | 321.6 | trim_schematic, sch. core |
| ota_bandwidth_mismatch (MHz) | at least 15 | 21.70 to 21.96 | not run | 17.05 to 17.25 | not run | ota, sch. |
| ota_phase_margin_mismatch (deg) | at least 55 | 72.5 to 72.8 | not run | not run | 67.5 to 67.8 | ota_pm, ext. |
| cal_failed_draws, 1000 draws | 0 | 0 | 0 | 0 | 0 | cal, model |
| t0_drift_temp (ns/C) | at most 1.0 | 0.463 | 0.516 | 0.523 | 0.456 | drift, ext. |
| t0_drift_supply (ns/mV) | at most 0.1 | 0.0207 | 0.0202 | 0.0642 | 0.0122 | drift, ext. |
| release_settling, six time constants of the boosted loop (ns) | at most 560 | 399 | 403 | 513 | 392 | switch, sch. |
| mirror_steering_charge (%) | at most 0.1 | 0.0049 | 0.0020 | 0.0074 | 0.0240 | mirror_steer, sch. |
| mirror_follower_overshoot (%) | at most 15 | 0.11 | 0.43 | 0.11 | 5.78 | mirror_steer, sch. |
| mirror_1x_ratio | 0.997 to 1.003 | 0.99994 | 0.99988 | 0.99985 | 1.00030 | mirror, sch. |
| mirror_4x_ratio | 0.997 to 1.003 | 0.99994 | 0.99988 | 0.99984 | 1.00029 | mirror, sch. |
| comparator_delay at 0.05 V/us (ns) | at most 100 | 11.4 | 13.5 | 9.9 | 10.0 | comparator, sch. |
| comparator_slope_delay (ns) | -5 to 5 | 0.65 | 1.86 | -1.33 | -0.26 | comparator, sch. |
| input_leakage (pA) | at most 300 | 60.1 | 18.4 | 40.6 | 228.5 | input_leak, sch. |
| startup_settling (us) | at most 1000 | 110.8 | 163.5 | 133.5 | 125.1 | startup, ext. |
| linearity_repeat (%) | -0.1 to 0.1 | 0.00000 | -0.00000 | -0.00002 | -0.00004 | linearity, ext. |
| ota_bandwidth (MHz) | at least 15 | 21.8 | 21.7 | 17.2 | 21.9 | ota, sch. |
| ota_gain (dB) | at least 80 | 91.8 | 92.9 | 87.8 | 85.8 | ota, sch. |
| switch_resistance (ohm) | at most 75 | 29.7 | 54.5 | 48.3 | 19.1 | switch, sch. |
| switch_injection (fC) | at most 3 | 0.03 | 0.18 | 0.06 | 0.21 | switch, sch. |
| decision_noise (mV), estimate | at most 0.8 | 0.933 | 0.800 | 0.952 | 1.098 | noise, ext., unmet and pending |

The drawn core's own configuration, signoff/core.toml, ends SIGNOFF OPEN, with its one unmet row on signoff/pending.

| check or row | limit | result |
|---|---|---|
| drc (kit's KLayout deck) | no violation | none |
| lvs (Magic and netgen) | match | match |
| pex | | extracted |
| core_release_charge (fC), extracted core alone | at most 3 | 0.084, 0.090, 0.004 and 0.341 at typ, slow_cold, slow_hot and fast_hot |
| wiring_in_out_pct, wiring and plate edges from in to out against Cf at code 16 | at most 1 | 2.89 (29.0 fF of 1004.0 fF), unmet and pending |
| tie_reach (um), own script, LU.b | at most 20 | 14.08 |
| tie_reach_violations | 0 | 0 |
| wide_line_space_violations, own script | 0 | 0 |
| wide_line_space_margin (um) | at least 0 | 0.16 |
| fault miller_plates_swapped | caught | caught by lvs |

The coupling bench also prints 7.7 fF from the OTA's minus drain, 1.6 fF from its plus drain and 14.1 fF from its tail onto the input node. About 19 fF of the wiring figure lies in the 68 fixed Cf units' own plate edges and about 6.5 fF in the switch's finger metal, so no routing of these devices reaches 1 % (doc/notes/layout.rst).

The biglum run ends SIGNOFF OPEN with 49 of 50 rows met. signoff/pending lists what is not met: decision_noise at every corner and wiring_in_out_pct of the core, each with its reason. Three planted faults are caught in the biglum run: tests/faults/boost_gate_swap.patch (the gates of the OTA's two boost switches swapped) by ota_bandwidth at 1.91 MHz (slow_hot), tests/faults/four_unit_on_en1.patch (the fourth 4x mirror unit steered by en1) by q_calibrated_high at 346.5 fC (slow_hot), where every draw ends failed at trim 16 because dN falls below its window, and tests/faults/rise_count_twice.patch (the logic adds the rising-edge count twice) by logic_failures at 2368. The layout fault tests/faults/miller_plates_swapped.patch draws the Miller capacitor with its plates swapped and is caught by LVS in signoff/core.toml.

doc/datasheet.rst gives the ports, the sequence, the operating conditions and the results with their curves. Outside CI, the out-of-range inputs were run at typ at commit 1ab0ebc (`make range`, datasheet). The whole-channel benches, the switch, ota_pm and the cal bench were run at five crossings of the specification's ranges on the cells of commit bff5a39, with 66 fixed Cf units (`make crossings`, doc/notes/channel.rst), and every figure met its row. With 68 units the trim bench was run again at the two crossings with wcs passives, where code 0 reads 277.4 fC and 278.0 fC, and the cal bench at slow transistors, -20 C and 1.32 V, where every row holds; the other crossings were not run again. The power-up calibration in co-simulation (`make cosim`, rst_n released at 250 us), with the logic's release driving the channel, ran at typ at commit 1ab0ebc to code 15 in 13 frames with Q 299.02 fC, t0_count 22, failed low and three 250 nA widths of 1.4203 us, in 229 s of ngspice CPU (doc/notes/cosim.rst).


## Make targets

| target | does | in CI |
|---|---|---|
| run | setup, layout, the channel at typ for three frames, build/channel.png | no |
| test | setup, pytest, layout, both signoff runs | yes, through .ci/run |
| layout, layout-picture | build/layout/core.gds, and doc/core_layout.png from it | layout only |
| flow, flow-picture | the stock OpenROAD flow on biglum_cal in build/flow, and doc/biglum_cal_routed.png from it | the flow runs as the flow bench |
| crossings | channel, trim, linearity, switch, ota_pm and cal at the five crossings of the ranges | no |
| range | the channel at 0 nA, 10 nA, 2 uA and 10 uA at typ, each followed by a 250 nA frame | no |
| cosim | the power-up calibration with biglum_cal in Verilator through d_cosim, on the schematic at typ | no |
| logic_cases | the logic bench's cases, from the committed model parameters of all four corners | no |
| datasheet | doc/pw_current.png, doc/q_code.png and doc/calibrated_q.png from the run folders of `make test` | no |
| tables | the gm/ID and comparator delay tables in sizing/tables | no |

## Tools

| tool | use |
|---|---|
| signoff | the project's sign-off command, installed on the machine. Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on signoff/pending |
| ngspice 45 with OSDI | every bench |
| IHP SG13G2 kit under `$PDK_ROOT` (default /opt/pdk) | device models and sg13g2_stdcell |
| Python 3.11 with numpy, matplotlib and pytest | sizing tables, the Q and t0 fit, bench posts, plots (requirements.txt) |
| gdstk, and KLayout's Python module in `$PYTHON_EXE` | the core layout: KLayout draws the kit's PCells, gdstk places and wires them; the layout picture |
| KLayout's Python module (klayout, requirements.txt) | the project's own measurement of the substrate tie reach and the space beside wide lines (biglum/rules.py) |
| KLayout, Magic and netgen | DRC, extraction and LVS of the drawn core, run by signoff |
| Icarus Verilog 13 (iverilog, vvp) | the logic bench and reset test |
| Verilator 5 and ngspice's vlnggen script, with d_cosim | the power-up run in co-simulation (`make cosim`, not in CI) |
| OpenROAD flow scripts in `$FLOW_HOME`, with Yosys, OpenROAD and KLayout | the calibration logic from RTL to a routed block (`make flow`, doc/notes/flow.rst) |

## Layout of the project

| folder | contents |
|---|---|
| cells | one SPICE subcircuit a file, hand-written except the mirror_copy stack (doc/notes/mirror.rst) |
| benches | ngspice decks, frame.inc with the supplies, clocks, release and photodiode that the channel benches share, trim_code0, trim_code16 and trim_code31 with the one pair that each mismatch row reads, cal/ with the block decks that the cal bench runs, and logic/ with the Icarus testbenches |
| biglum | Python: the Q and t0 fit (fit.py), settling (measure.py), bench posts, the model (model.py) and the logic's search (calibration.py), the pulse-pair deck (pairs.py), the cal, drift, logic and flow commands, the coupling read from the extracted core (coupling.py), and plots (plot.py, datasheet.py) |
| sizing | gmid.py sweeps both devices and delay.py the comparator at the three corners in ngspice, and they write the gm/ID and delay tables in sizing/tables (generated by `make tables`, do not edit); lookup.py reads them |
| layout | the core layout script (core.py), its PCell step (devices.py) and the picture (render.py) |
| signoff | biglum.toml, the locked biglum.limits.toml, core.toml for the drawn core, and the pending list |
| rtl | biglum_cal.sv, the calibration logic |
| records | records.toml, the out-of-range run for the datasheet (`make range`) |
| flow | config.mk, constraint.sdc and the hook scripts with which biglum/flow.py runs the stock flow on biglum_cal, and timing.tcl, which times the routed block at both corners |
| crossings | crossings.toml, the corners that cross supply, process and passives for `make crossings` |
| tests | pytest tests; cases with their generators (the small layouts that the rule measurement is tested on, the logic bench's cases and the model's typical parameters); fixtures from elsewhere (an ngspice wrdata file); faults with the planted bugs |
| doc | the datasheet, the design review table and one note a block, with its failures and attempts, and the plots |
