# anisig

anisig is a hard analog neuron for the always-on inference accelerator of a microcontroller, on IHP SG13G2 with sg13_lv devices. Four synapses steer signed multiples of a 100 nA unit onto a summing node, a class-AB current conveyor holds that node and copies the net current into a resistive-type sigmoidal neuron, and VOUT follows AVDD/(1 + exp(-n/10)) for the net code n from -60 to +60. A sequencer brings the channel out of power-down and raises READY at the 128th clock after PD falls.

```
IREF ─► bias ──── VBN VBNC VBP VBPC ──► synapse x4 ──► SUM ─► buffer ─► VOUT ─► (200 fF cap_cmim)
           └───── buffer biases ─────────────────────────────┘           │
X[3:0], W[3:0][4:0] ─► synapse x4   TRIM[2:0], divider ─► neuron ────────┘
PD ─► power_gate ─► PDI/PDB, gated VDDL       CLK RST_N ─► sequencer (on VDDL) ─► CLAMP, READY
```

## Results

The whole channel is on transistors, every analog block (the core, the synapse, the bias and the power gate) is drawn, and the macro is assembled from them with the sequencer, which the PDK's stock OpenROAD flow places and routes as a block of its own. Every channel row simulates the drawn channel's extraction, with the wiring between the blocks. The macro's abstract (LEF) is written beside its GDS, the core has a Verilog-A model fitted at each corner, and the sequencer has its own bench. The datasheet (doc/datasheet.rst) gives the macro's pins, outline, conditions, characteristics and integration notes.

Every figure in the first table comes from one run of `.ci/run` on a clean clone with an empty HOME (commit 048275b, 2026-12-27), in which `signoff run` ended SIGNOFF PASS on each of `signoff/anisig.toml`, `signoff/anisig_macro.toml`, `signoff/core.toml`, `signoff/synapse.toml`, `signoff/bias.toml` and `signoff/power_gate.toml`. typ is tt, 1.2 V, 27 C; slow is ss, 1.08 V, -40 C with wcs passives; fast is ff, 1.32 V, 85 C with bcs passives. Each cell gives the worst figure at that corner, and a dash is a corner that the row does not name. Every row runs at the untrimmed slope code (TRIM = 011) except trim_best, whose bench sweeps all eight codes. In the column "blocks", drawn channel means that the row's bench simulated the flat extraction of the drawn channel (the core, the four synapses, the bias, the power gate and the wiring between them, as the macro places them), extracted blocks that it simulated the blocks' own extractions joined by estimated wire loads (the synapse bench puts an ammeter between the synapses and the core), and routed logic that the sequencer ran as the flow's routed netlist on the kit's transistors, with the top's gates from the kit's cells. The wake bench runs the routed sequencer and the clock gate in Icarus (mixed signal) and every other part on transistors, and the control bench runs the power gate, the routed sequencer and the top's gates on transistors without the channel. The loop bench builds the core from its schematic blocks to open its loops, with the other blocks extracted. The model rows compare the compiled model with the extracted core, and the logic and flow rows run once, in Icarus and in the flow, which times its own slow and fast corners. The clean-clone CI of commit e7a05c5, before READY's always-on gate took PDL, gave the same figure in every row to the digits printed here except wake_settle and wake_settle_margin (0.021, 0.019 and 0.017 %), powerdown_current (108.5 nA) and powerdown_ready (0.00009, 0.00007 and 0.00460 mV).

| Row (bench) | blocks | Limit | typ | slow | fast |
|---|---|---|---|---|---|
| transfer_error (transfer) | drawn channel | at most 8 % of AVDD (stretch 5 %) | 2.666 % | - | - |
| transfer_error_corners, the project's row (transfer) | drawn channel | at most 8 % of AVDD | - | 6.979 % | 6.603 % |
| trim_best, the project's row (trim), error at the best trim code | extracted core | at most 5 % of AVDD | 2.514 % (code 4) | 3.379 % (code 1) | 3.696 % (code 7) |
| centre_trim, the project's row (trim), centre at codes 0 and 7 against code 3 | extracted core | at most 10 nA | 1.047 nA | 1.138 nA | 0.354 nA |
| monotonic (transfer), smallest step | drawn channel | above 0 | 0.517 mV | 0.277 mV | 0.959 mV |
| swing_high (transfer) | drawn channel | at least 0.85 AVDD | 0.9719 | 0.9816 | 0.9578 |
| swing_low (transfer) | drawn channel | at most 0.15 AVDD | 0.0259 | 0.0181 | 0.0403 |
| follower_margin_n, the project's row (transfer) | drawn channel | at least 100 mV | 379.8 mV | 215.3 mV | 537.6 mV |
| follower_margin_p, the project's row (transfer) | drawn channel | at least 100 mV | 286.8 mV | 114.3 mV | 465.6 mV |
| centre_sigma (centre, 30 samples) | drawn channel | at most 60 nA | 21.10 nA | 22.31 nA | 21.94 nA |
| centre_drift, stretch (drift) | drawn channel | at most 30 nA | 8.91 nA | - | - |
| synapse_error (synapse) | extracted blocks | at most 50 nA | 16.46 nA | 8.10 nA | 14.60 nA |
| wake_ready (wake, codes 60, 0, -60) | drawn channel, logic in Icarus | exactly 128 clocks | 128 | 128 | 128 |
| wake_settle (wake, codes 60, 0, -60), which leaves out the disturbance that the sequencer's own clock edges put on VOUT; with the logic on transistors VOUT at READY is further from final (design notes, Mixed and transistor wake runs side by side) | drawn channel, logic in Icarus | at most 1 % of final | 0.00077 % | 0.00077 % | 0.00070 % |
| wake_settle_margin, the project's row (wake), without the sequencer's own clock edges on VOUT, as wake_settle | drawn channel, logic in Icarus | at most 0.5 % of final | 0.00077 % | 0.00077 % | 0.00070 % |
| bias_settled, the project's row (wake), latest bias-line settle clock | drawn channel, logic in Icarus | at most 100 clocks | 83.2 | 80.2 | 77.2 |
| control_ready, the project's row (control) | power gate extracted, routed logic on transistors | exactly 128 clocks | 128 | 128 | 128 |
| control_clamp, the project's row (control) | power gate extracted, routed logic on transistors | exactly 64 clocks | 64 | 64 | 64 |
| powerdown_current (powerdown) | drawn channel, routed logic | at most 200 nA | - | - | 106.0 nA |
| powerdown_clamp (powerdown) | drawn channel, routed logic | at most 10 mV | 0.0009 mV | 0.0008 mV | 0.0066 mV |
| powerdown_ready (powerdown) | drawn channel, routed logic | at most 100 mV | 0.00004 mV | 0.00003 mV | 0.00076 mV |
| active_power (power) | drawn channel, routed logic | at most 80 uW | 32.93 uW | - | - |
| power_ready_held, the project's row (power) | drawn channel, routed logic | READY at least 0.9 AVDD | 1.000 | - | - |
| power_clamp_released, the project's row (power) | drawn channel, routed logic | CLAMP at most 0.1 AVDD | 0.0014 | - | - |
| step_overshoot, the project's row (step) | drawn channel | at most 10 % of the step | 0.0572 % | 0.1221 % | 0.0002 % |
| loop_stability (loop; main loop at -6, 0, +6 uA, regulator at codes -5, 0, +60) | core schematic, the rest extracted | at least 45 degrees | 64.09 | 64.62 | 63.45 |
| cascode_tracking, the project's row (loop, codes -5, 0, +60) | core schematic, the rest extracted | at most 5 mV | 1.17 mV | 1.32 mV | 2.12 mV |
| model_agreement (model) | model against extracted core | at most 3 % of AVDD | 0.389 % | 0.581 % | 0.287 % |
| model_centre, the project's row (model) | model of extracted core | -100 to +100 nA | 1.84 nA | 9.14 nA | -3.04 nA |
| logic_bench (logic), failures | RTL and model | 0 | 0 | - | - |
| logic_reset (logic), unknown outputs | RTL | 0 | 0 | - | - |
| flow_setup (flow), worst of slow and fast, 5 % derate | routed block | at least 0 ns | 8.834 ns | - | - |
| flow_hold (flow), worst of slow and fast, 5 % derate | routed block | at least 0 ns | 0.129 ns | - | - |
| flow_routing (flow), violations | routed block | 0 | 0 | - | - |

The neuron's slope resistors are rppd in legs with a 3-bit slope trim (TRIM2 to TRIM0), and the replica divider is split by a matched rppd gap, so that M3 and M4 stay in saturation at fast and the knees no longer move in (design notes, Transfer over the corners). At the untrimmed code the transfer error is 2.67 % at typ and 6.98 and 6.60 % at slow and fast on the drawn channel, against 4.55 % at typ and about 14 and 17 % at slow and fast before the trim. The trim bench (`benches/trim.py`) sweeps the extracted core's DC transfer at all eight codes in one ngspice run, about 18 s a corner, and the channel's transfer bench at each corner's best code gave 2.507, 3.410 and 3.711 % (`make trim_channel` on commit 2d588f3). The datasheet gives the code to set for each process corner (Slope trim). The transfer bench also prints VB's distance from AVDD/2 (vb_error_pct): 0.58 % at typ, 7.05 % at slow and 6.30 % at fast, which misses the architecture's 1 % away from typ and is listed in `signoff/pending` as transfer:vb_centre.

The wake bench runs on to 48 clocks after READY and prints how far VOUT moves over the last 2 us (at most 0.0004 % of VOUT in that run), and it prints no settle figure where VOUT moves by more than 0.01 %. Its slowest run took 17,165 Newton iterations (newton_iterations, printed and not judged). The transistor wake deck is kept as `make wake_transistors`; its nine runs and the mixed ones are compared in the design notes (Mixed and transistor wake runs side by side), where the mixed run read VOUT at READY up to 0.089 % of final closer and one bias line (VBNC, slow, code -60) 7 clocks earlier on commit ab10912, which is listed in `signoff/pending` as wake:mixed_agreement. `make wake_transistors` was not run again for this design.

The model bench (`benches/model.py`) sweeps the extracted core from -6 to +6 uA, fits the model's centre, slope, knees and levels and its pole in Python (`model/fit.py`), and runs the compiled model over the same currents. The logic bench (`benches/logic.py`) runs the sequencer RTL and the top's clock and output gates in Icarus, inside ngspice through d_cosim, around the compiled model. It sweeps PD's fall over one clock period, runs codes +60, 0 and -60 and both orders of RST_N and PD, and its reset test runs in Icarus alone. The flow (`flow/run_flow.py`) runs the stock ORFS flow on the sequencer with the PDK's slow (1.08 V, 125 C) and fast (1.32 V, -40 C) Liberty and a 5 % derate in the constraints, then times the routed design at each corner on its own. It places and routes the sequencer as a block of the macro: a die fitted to its 46 cells (six rows, 64.80 by 23.52 um, 62 % of the core used), its own Metal4 grid and no power ring, routing up to Metal4. `make sequencer` builds the same block for the macro and writes its GDS, abstract, routed Verilog (for the wake bench) and the SPICE netlist that the transistor benches simulate, clock and hold buffers included.

The planted faults were all caught in that run:

| Fault | What it plants | Caught by |
|---|---|---|
| neuron_m4_as_m3 | M4's fingers drawn at M3's count and W/L in `layout/core.py` | transfer_error, 86.40 % |
| neuron_m4_as_m3_model | the same patch | model_centre, 3,634 to 25,161 nA |
| synapse_cascode_on_vbn | the cascode gates of the group of eight drawn on VBN in `layout/synapse.py` | synapse_error_typ (synapse_error at typ alone), 206.9 nA |
| sequencer_ready_at_127 | READY at the 127th edge in `rtl/sequencer.sv` | logic_bench, 38 failures |
| sequencer_ready_at_127_control | the same patch, with the routed block rebuilt by `make -B sequencer` | control_ready_typ (control_ready at typ alone), 127 clocks |
| core_m5_finger_as_m3 | one M5 finger drawn as M3 in `layout/core.py` | lvs of `signoff/core.toml` |
| synapse_sink_in_wrong_group | one sink of the group of eight drawn into the group of four in `layout/synapse.py` | lvs of `signoff/synapse.toml` (ND2 and ND3 unmatched) |
| bias_copy_on_master_drain | the copy XMNP's drain drawn on the master's NMID in `layout/bias.py` | lvs of `signoff/bias.toml` (46 nets against 47) |
| power_gate_header_on_pdb | the gate of one VDDL header device drawn on PDB in `layout/power_gate.py` | lvs of `signoff/power_gate.toml` (7 PMOS against 6) |
| macro_sum_on_vrefs | every synapse's SUM rib joined to the VREFS spine in `layout/anisig.py` | lvs of `signoff/anisig_macro.toml` |

Each block's shortest bench was also run at the eight crossings of process, supply, temperature and passives, outside CI (`make crossings` and `make crossings_trimmed` on commit f9718ba, doc/crossings.rst). Every row that binds at every corner held at every crossing, both at the untrimmed code and at the code that the datasheet sets for each process. The transfer error at the untrimmed code was at most 4.36 % (ff, -40 C, 1.32 V), and VOUT was within 0.026 % of final at READY at every crossing. The READY hold bench of the macro kept READY below 0.65 mV until the clamp's release at seven of the crossings (`make ready_crossings` on commit 048275b); at ss_cold_high its DC point in power-down failed and it gave no figure, and a copy with rshunt=1e15 ohm gave 0.673 mV there (Crossings, in doc/).

The model also runs outside CI (doc/model_runs.rst). Over the 121 net codes its transfer error against the logistic is 2.97 %, 6.24 % and 6.40 % at typ, slow and fast at the untrimmed code (`make model_codes` on commit 2d588f3), against 4.62, 13.74 and 16.11 % before the slope trim. Over 200 instances whose centres spread with the typ centre sigma the error had a mean of 4.822 % and a worst of 4.833 % (`make model_spread` on commit eeafa86, before the slope trim); `make model_spread` was not run again for this design.

CI time: that run took 2864 s (47.7 minutes) on 8 cores, against the aim of 20 minutes and the specification's 30. The spec group of the channel took 1177 s and its planted faults 472 s, and the macro's configuration's spec group 1101 s, set by the READY hold bench (993 to 1093 s a corner, with four runs of `make ready_crossings` sharing the machine). The channel's longest runs were the control bench, 451 to 502 s a corner, the synapse bench, 294 to 306 s, and the transfer bench, 275 to 286 s. The clean-clone CIs of commits e7a05c5 and c467e0b, without the READY hold bench, took 2962 and 2959 s, with the channel's spec group at 1847 and 1874 s and its control runs at 732 to 842 s, so one run's time spreads widely on this machine. The miss is listed in `signoff/pending` (ci:time).

### Drawn blocks

Every analog block is drawn by a short script in `layout/` from the kit's SG13_dev PCells: `layout/core.py`, `layout/synapse.py`, `layout/bias.py` and `layout/power_gate.py`. What the scripts share for reaching the kit (a PCell placed with its pins, a gate contact, a tie, a via stack, the rows with their channels and trunks, a resistor column, a MIM) is in `layout/kit.py`. Each block is signed off alone in a configuration of its own, and the channel rows of `signoff/anisig.toml` simulate the drawn channel's extraction, which holds them all (Macro, below). The figures below come from the same CI run.

#### Core

The core is drawn by `layout/core.py` from the kit's SG13_dev PCells and signed off alone in `signoff/core.toml`, whose rows run the core bench (`benches/core.sp`) on the extracted core, with the bias and power gate cells from their schematics, 6 uA drawn from or fed into SUM and VOUT loaded by a 200 fF cap_cmim. The figures come from the same CI run.

| Check or row | Limit | typ | slow | fast |
|---|---|---|---|---|
| drc (the kit's deck) | no violation | no violation | | |
| lvs | match | 121 devices and 13 ports match | | |
| swing_high (core), VOUT/AVDD at +6 uA | at least 0.85 | 0.9718 | 0.9817 | 0.9579 |
| swing_low (core), VOUT/AVDD at -6 uA | at most 0.15 | 0.0259 | 0.0180 | 0.0403 |
| core_m5_finger_as_m3, planted layout fault | caught | caught by lvs | | |

The bounding box is 140.36 um by 106.78 um, so core.area_um2 is 14,988 (35,376 before the compact redraw). The extraction holds 241 transistors (each drawn finger and dummy its own device), the eight rppd slope segments with a dummy, the two rppd legs of the divider's gap, the compensation capacitor and 1,845 fF of wiring capacitance. Mismatch is not simulated in this configuration; the centre rows of the channel configuration simulate it on the extraction.

![Core layout](doc/core_layout.png)

The picture is written by `doc/datasheet_plots.py` from the GDS (`make datasheet`), through `layout/plot.py`. From the bottom, the rows hold the M4/M6 pair in two mirrored rows of two 30 um fingers, the buffer's minimum-current sink, its lower mirror with the output cascodes, and its PMOS followers with the NMOS follower, the class-AB replica, the lower cascode and the minimum-current sources. The next row holds the neuron's NMOS knee, gate switches and pulls and the buffer's small devices, with the six trim switches and the rail switch at its right end. The slope column stands on that row at the right edge: the divider's gap, then each upper slope segment beside its lower twin with the switched segments over their switches, and a dummy. Left of the column are the upper mirror over three rows, with the replica, the neuron's PMOS devices, the trim inverters and the input pair at the rows' ends, and the two M3/M5 rows. Every matched pair is interleaved finger by finger (M3 with M5, M4 with M6, each diode line of a mirror with its output line), with a dummy at each end of every M3/M5 and M4/M6 row. Each net's Metal4 trunk stands near its devices, and the MIM capacitor lies over the trunks. The finger counts and sizes of M3 to M6 are the table `MATCHED` at the top of `layout/core.py`, the neuron's other sizes the table `NEURON`, and the inner nets that the transfer bench probes are labelled in the top cell.

#### Synapse, bias and power gate

Each configuration runs one bench on its extracted block alone, with the other blocks that the bench needs on their schematics: `benches/synapse_cell.sp` holds two synapses at codes +15 and -15 with SUM held at 0.45 AVDD through 1 kOhm, `benches/bias.sp` loads VBN and VBNC with ten copies of the synapse's NMOS unit and cascode, and `benches/power_gate.sp` holds PD high and reads the supply current.

| Configuration | drc | lvs | Area | Row | Limit | typ | slow | fast | Planted layout fault, caught by lvs |
|---|---|---|---|---|---|---|---|---|---|
| `signoff/synapse.toml` | no violation | 142 devices and 14 ports match | 5,583 um2 (106.88 by 52.24 um) | full_scale_error (synapse_cell), the larger error at codes +15 and -15 against 1.5 uA | at most 50 nA | 4.39 nA | 2.00 nA | 2.99 nA | synapse_sink_in_wrong_group |
| `signoff/bias.toml` | no violation | 94 devices and 12 ports match | 6,509 um2 (105.83 by 61.51 um) | vbn_copy_error (bias), ten synapse units on VBN and VBNC against 1 uA | at most 8.3 nA | 3.063 nA | 0.366 nA | 1.451 nA | bias_copy_on_master_drain |
| `signoff/power_gate.toml` | no violation | 14 devices and 7 ports match | 531 um2 (21.51 by 24.70 um) | power_gate_leakage (leakage), AVDD current with PD high | at most 103 nA | - | - | 14.92 nA | power_gate_header_on_pdb |

The synapse's units are interleaved by group (1, 2, 4 and 8 units of each sign) in five rows of three sinks and three rows of five sources, each table point-symmetric about the group of one, so every group's centroid is the array's centre, with a unit-size dummy at each end of every row and each unit's cascode beside it. The decode logic stands in two rows of its own on VDDL, pull-ups below pull-downs, with the steering switches in a row above them. The bias interleaves its NMOS and PMOS masters with their copies between dummies, draws its ten-unit replicas as the synapse's units are drawn in rows of three and two, and lays its rhigh resistors across the block's top as matched pairs between dummies, each of three straight legs, with the VREFS string between two more. The power gate is two rows under its 20 by 20 um MIM. The extractions add 618 fF of wiring to the synapse, 782 fF to the bias and 31 fF to the power gate. The synapse bench of its configuration holds the bias from its schematic, in which the bias's folded cascodes now take their finger counts, so full_scale_error moved from 4.25, 2.01 and 3.73 nA to the figures above. The limits and their reasons are in each configuration's about text, and the floor plans and every drawing failure in the design notes (Drawn blocks).

![Synapse layout](doc/synapse_layout.png)

![Bias layout](doc/bias_layout.png)

![Power gate layout](doc/power_gate_layout.png)

#### Macro

`layout/anisig.py` assembles the macro from the drawn blocks and the routed sequencer and writes `build/layout/anisig.gds`, `build/layout/channel.gds` (the analog channel alone, which every channel row of `signoff/anisig.toml` simulates from its extraction) and the abstract `build/layout/anisig.lef`. Two columns stand side by side: on the right the bias over synapses 0 to 2, on the left the core, turned so that its pins face the middle, over synapse 3 and a strip with the power gate, the sequencer and the top's clock and output gates. Metal5 ribs from the blocks' Metal4 trunks meet TopMetal1 spines, one a net, over the blocks; SUM has its spine between the columns with AVSS's beside it, and no clock or input line runs beside SUM or VOUT. The inputs X and W leave on the left (synapse 3) and right edges, VOUT, TRIM2 to TRIM0 and PD on the left edge, IREF on the top edge, CLK, READY and RST_N on the bottom edge, and AVDD and AVSS as 1.64 um TopMetal1 pins on the bottom edge. `signoff/anisig_macro.toml` signs the macro off alone: drc, lvs against `cells/anisig.spice`, the abstract's check, the routed sequencer's drc and lvs alone, two rows on the macro's extraction and one planted layout fault. The row ready_held_low runs the wake-up from power-down to the clamp's release with the power gate, the sequencer and the top's gates on transistors and no node shunt, and holds READY low until then; READY's always-on gate takes PDL, as CLAMP's does, so nothing that the logic does while VDDL comes up reaches READY (design notes, READY high for about 1 ns at the wake).

| Check or row (`signoff/anisig_macro.toml`) | Limit | typ |
|---|---|---|
| drc (the kit's deck), macro and sequencer block | no violation | no violation |
| lvs, macro against `cells/anisig.spice` | match | 1,379 devices and 35 ports match |
| lvs, sequencer block against its routed netlist | match | 562 devices and 7 ports match |
| lef, the abstract against the layout | checked | 35 pins, no metal uncovered, 215.36 by 228.5 um |
| anisig.area_um2 | at most 50,000 um2 | 49,210 um2 (215.36 by 228.50 um) |
| sequencer.area_um2 | | 1,524 um2 (64.80 by 23.52 um, six rows) |
| macro_transfer, the project's row (macro), codes -60, 0 and +60 on the macro's extraction | at most 8 % of AVDD | 2.567 % |
| ready_held_low, the project's row (ready_hold), READY's highest level from PD's fall to CLAMP's release at typ, slow and fast, READY unloaded, code -60 | at most 100 mV | 0.468, 0.841 and 0.355 mV at typ, slow and fast |
| macro_sum_on_vrefs, planted layout fault (every synapse's SUM rib on the VREFS spine) | caught | caught by lvs |

![Macro layout](doc/anisig_layout.png)

Rows that are not met are listed with their reasons in `signoff/pending`.

### Checks not written

The specification asks for a script of the project's own that measures two of the kit's rules (LU.b and the spacing beside wide metal). signoff's drc runs the kit's deck, which holds both rules, and the project writes no copy of a check that signoff makes, so this script is not written. It stands in `signoff/pending` as own_rule_script.

## Setup and use

The project needs the IHP SG13G2 PDK under `PDK_ROOT` (default `/opt/pdk`), ngspice with the PDK's OSDI models and its d_cosim code model for Icarus, OpenVAF, Yosys, Icarus Verilog, OpenROAD with OpenROAD-flow-scripts under `FLOW_HOME` (default `/opt/orfs/flow`), Python 3 and `signoff`, the sign-off command. `signoff` is a tool that the project needs but does not contain. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failure is on the pending list.

Set up the Python packages, route the sequencer, compile the model (`make model`, into `build/model/anisig.osdi`), draw the blocks and assemble the macro:

```
python3 -m pip install -r requirements.txt && make all
```

Draw the blocks and assemble the macro (`make layout`, part of `make all`), which writes `build/layout/BLOCK.gds` for the core, the synapse, the bias and the power gate, and `build/layout/anisig.gds`, `build/layout/channel.gds` and the macro's abstract `build/layout/anisig.lef`. `make sequencer`, which the macro needs, routes the sequencer into `build/sequencer`. While you change a drawing, `signoff extract signoff/BLOCK.toml` checks the match and writes `build/extracted/BLOCK.spice` in seconds.

Run the sign-off of every configuration in `signoff/` (the main job):

```
make signoff
```

Run the tests:

```
make test
```

Longer runs stay outside CI, and their results are recorded in `doc/`:

| Target | Run |
|---|---|
| `make centre200` | the centre bench over 200 samples at fast, into `build/centre200` (design notes, Centre offset) |
| `make centre_shares` | the centre bench with mismatch in one device group at a time, 60 samples at fast (`SHARES_CORNER` and `SHARES_SAMPLES` change them) |
| `make crossings` | the transfer, loop, powerdown, synapse and wake benches at the eight crossings of the specified ranges at the untrimmed code, from `benches/crossings.toml`, into `build/crossings` (Crossings, in doc/) |
| `make crossings_trimmed` | the transfer, loop, powerdown and wake benches at the same crossings at the trim code that the datasheet sets for each process (`TRIM_TT`, `TRIM_SS`, `TRIM_FF`), into `build/crossings_trimmed` |
| `make ready_crossings` | the READY hold bench on the macro's extraction at the same eight crossings (`benches/crossings_macro.toml`), into `build/ready_crossings` (design notes, READY hold bench) |
| `make trim` | the trim bench (`benches/trim.py`) at typ, slow and fast: the core's DC sweep at each of the eight trim codes, into `build/trim` |
| `make trim_channel` | `make trim`, then the channel's transfer bench once at each corner's best code (`benches/trim_channel.py`), into `build/trim_channel` (design notes, Slope trim search) |
| `make trim_codes` | the channel's transfer bench at all eight codes at one corner (`TRIM_CORNER`), into `build/trim_codes` |
| `make trim_table` | the trim bench at tt, ss with wcs and ff with bcs passives over nine points of supply and temperature (`benches/trim_corners.toml`), and the datasheet's code table (`benches/trim_table.py`) |
| `make model_codes` | the model bench at typ, slow and fast, then each corner's fitted model over the 121 net codes (Core model, in doc/) |
| `make model_spread` | 200 instances of the typ-fitted model with centres spread by the centre sigma (`SPREAD_SIGMA_NA`, `SPREAD_SEED`) |
| `make aperture` | the aperture bench of `benches/datasheet.toml` at typ, slow and fast over the PD leads in `APERTURE_LEADS` (design notes, PD aperture) |
| `make wake_transistors` | the wake deck with the sequencer and clock gate on transistors (`benches/wake_transistors.sp`), at typ, slow and fast and codes +60, 0 and -60 (`WAKE_CODES`, `WAKE_JOBS`), into `build/wake_transistors` (design notes, Mixed and transistor wake runs side by side) |
| `make wake_cube` | the wake bench at code -60 at the eight corners of the cube of ss and ff, supplies and temperatures, into `build/wake_cube` (Crossings, in doc/) |
| `make flow` | the sequencer through the stock ORFS flow into `build/flow`, as the flow bench runs it |
| `make datasheet` | the datasheet's plots and layout pictures from a signoff run folder (`DATASHEET_RUN`, default `build/signoff/anisig`), `make model_spread` and the drawn blocks, sequencer and macro |

While you work on one bench, run it at one corner, for example `signoff sim signoff/anisig.toml transfer --corner typ`. CI (`.ci/run`) installs its packages, runs `make all` and `make test`, runs `signoff run` on each configuration and prints `signoff/pending`.

## Layout of the repository

| Folder | Contents |
|---|---|
| cells/ | one hand-written SPICE subcircuit a block; `synapse.spice` is written by `synapse.py` |
| benches/ | ngspice decks that signoff runs at each corner; `code_steps.spice` drives the synapse inputs of every bench, one code a window, and is written by `code_steps.py`; `buffer_open.spice`, the buffer's output stage with the cascode regulator opened for the loop bench, is written by `buffer_open.py` (`make generated` writes both); `centre_walk.spice` is the crossing search that the centre and drift benches include; `core_drive.spice` is the reference, bias, power gate, load and SUM drive around the core that the core bench and the model bench share; `mismatch_groups.py` writes the cells of `make centre_shares`; `crossings.toml`, `crossings_macro.toml` and `datasheet.toml` are the configurations of `make crossings`, `make ready_crossings` and `make aperture`, which share the crossings of `crossing_corners.toml`, kept out of `signoff/` so that CI does not run them; `model.py` and `logic.py` are the model and logic command benches; `wake.sp` runs the sequencer and clock gate in Icarus through d_cosim with the bridge models of `bridges.spice`, which the logic bench shares, and `newton_iterations.py` reads its iteration count from the run log; `wake_transistors.sp` and `wake_transistors.toml` are the same wake run with the logic on transistors, kept out of `signoff/`, and both wake decks read their figures with `wake_measures.spice`; `control.sp` runs the power gate, the routed sequencer and the top's gates on transistors; `macro.sp` runs the transfer on the whole macro's extraction, and `ready_hold.sp` the wake-up to the clamp's release on it with the logic on transistors; `split_loads.spice` holds the estimated wire loads of the synapse and loop benches, which join the blocks themselves; `trim_drive.spice` drives TRIM2 to TRIM0 from each deck's trim parameter; `trim.py` is the trim command bench, `trim_channel.py` runs the channel's transfer bench at each corner's best code, and `trim_corners.toml` with `trim_table.py` make the datasheet's code table |
| rtl/, tb/ | the sequencer in SystemVerilog, its Icarus testbenches, the reset test, the top's clock and output gates for the logic bench, and the routed sequencer's and clock gate's top for the wake bench (`anisig_wake.sv`, with its test `anisig_wake_tb.sv`) |
| flow/ | `run_flow.py`, `sta_corner.tcl` and `orfs/`, the stock ORFS flow with its settings, constraints, power grid and pins, which routes the sequencer as a block; `abstract.tcl` and `export_block.py`, which write the block's abstract and GDS; `spice_netlist.py`, which writes the routed netlist's SPICE |
| signoff/ | the configurations (whole channel; the drawn macro; and the drawn core, synapse, bias and power gate each alone), `include/blocks.toml` with the kind, kit and corners that the macro and block configurations share, the locked limits and the pending list |
| layout/ | `core.py`, `synapse.py`, `bias.py` and `power_gate.py`, the drawn blocks from the kit's PCells, `kit.py`, what they share for reaching the kit, `anisig.py`, which assembles the macro and writes its abstract, and `plot.py`, which draws a layout's picture |
| doc/ | datasheet, design review, design notes, model runs, crossings; the plots and layout pictures, written by `datasheet_plots.py` |
| tests/ | pytest cases, planted faults (seven in the layout scripts, one in the logic) |
| model/ | `anisig.va`, the core's Verilog-A model; `fit.py`, its fit; `runs.py`, the model runs outside CI |
