# anisig

anisig is a hard analog neuron for the always-on inference accelerator of a microcontroller, on IHP SG13G2 with sg13_lv devices. Four synapses steer signed multiples of a 100 nA unit onto a summing node, a class-AB current conveyor holds that node and copies the net current into a resistive-type sigmoidal neuron, and VOUT follows AVDD/(1 + exp(-n/10)) for the net code n from -60 to +60. A sequencer brings the channel out of power-down and raises READY at the 128th clock after PD falls.

```
IREF ─► bias ──── VBN VBNC VBP VBPC ──► synapse x4 ──► SUM ─► buffer ─► VOUT ─► (200 fF cap_cmim)
           └───── buffer biases ─────────────────────────────┘           │
X[3:0], W[3:0][4:0] ─► synapse x4   TRIM[2:0], divider ─► neuron ────────┘
PD ─► power_gate ─► PDI/PDB, gated VDDL       CLK RST_N ─► sequencer (on VDDL) ─► CLAMP, READY
```

## Results

The whole channel is on transistors, the core (buffer, neuron and divider) is drawn and simulated from its extraction, the core has a Verilog-A model fitted at each corner, and the sequencer has its own bench and goes through the PDK's stock OpenROAD flow. The datasheet (doc/datasheet.rst) gives the macro's pins, conditions, characteristics and integration notes.

Every figure in the first table comes from one run of `.ci/run` on a clean clone with an empty HOME (commit 3ba7cbb, 2026-12-26), in which `signoff run signoff/anisig.toml` ended SIGNOFF PASS and `signoff run signoff/core.toml` ended SIGNOFF PASS. typ is tt, 1.2 V, 27 C; slow is ss, 1.08 V, -40 C with wcs passives; fast is ff, 1.32 V, 85 C with bcs passives. Each cell gives the worst figure at that corner, and a dash is a corner that the row does not name. Every row runs at the untrimmed slope code (TRIM = 011) except trim_best, whose bench sweeps all eight codes. In the column "core", extracted means that the row's bench simulated the extraction of the drawn core, with every other block (bias, synapses, power gate, sequencer) on its schematic. The wake bench runs the sequencer's gate netlist and the clock gate in Icarus (mixed signal) and every other part on transistors, and the control bench runs the power gate, the gate-level sequencer and the top's gates on transistors without the channel. The loop bench builds the core from its schematic blocks to open its loops. The model rows compare the compiled model with the extracted core, and the logic and flow rows run once, in Icarus and in the flow, which times its own slow and fast corners.

| Row (bench) | core | Limit | typ | slow | fast |
|---|---|---|---|---|---|
| transfer_error (transfer) | extracted | at most 8 % of AVDD (stretch 5 %) | 2.666 % | - | - |
| transfer_error_corners, the project's row (transfer) | extracted | at most 8 % of AVDD | - | 6.981 % | 6.614 % |
| trim_best, the project's row (trim), error at the best trim code | extracted | at most 5 % of AVDD | 2.514 % (code 4) | 3.379 % (code 1) | 3.696 % (code 7) |
| centre_trim, the project's row (trim), centre at codes 0 and 7 against code 3 | extracted | at most 10 nA | 1.046 nA | 1.138 nA | 0.354 nA |
| monotonic (transfer), smallest step | extracted | above 0 | 0.515 mV | 0.276 mV | 0.950 mV |
| swing_high (transfer) | extracted | at least 0.85 AVDD | 0.9719 | 0.9817 | 0.9578 |
| swing_low (transfer) | extracted | at most 0.15 AVDD | 0.0259 | 0.0181 | 0.0403 |
| follower_margin_n, the project's row (transfer) | extracted | at least 100 mV | 379.8 mV | 215.2 mV | 537.6 mV |
| follower_margin_p, the project's row (transfer) | extracted | at least 100 mV | 286.8 mV | 114.3 mV | 465.7 mV |
| centre_sigma (centre, 30 samples) | extracted | at most 60 nA | 21.84 nA | 22.68 nA | 25.46 nA |
| centre_drift, stretch (drift) | extracted | at most 30 nA | 8.91 nA | - | - |
| synapse_error (synapse) | extracted | at most 50 nA | 15.89 nA | 8.13 nA | 17.52 nA |
| wake_ready (wake, codes 60, 0, -60) | extracted, logic in Icarus | exactly 128 clocks | 128 | 128 | 128 |
| wake_settle (wake, codes 60, 0, -60) | extracted, logic in Icarus | at most 1 % of final | 0.019 % | 0.019 % | 0.015 % |
| wake_settle_margin, the project's row (wake) | extracted, logic in Icarus | at most 0.5 % of final | 0.019 % | 0.019 % | 0.015 % |
| bias_settled, the project's row (wake), latest bias-line settle clock | extracted, logic in Icarus | at most 100 clocks | 79.2 | 78.2 | 68.2 |
| control_ready, the project's row (control) | logic on transistors | exactly 128 clocks | 128 | 128 | 128 |
| control_clamp, the project's row (control) | logic on transistors | exactly 64 clocks | 64 | 64 | 64 |
| powerdown_current (powerdown) | extracted | at most 200 nA | - | - | 111.3 nA |
| powerdown_clamp (powerdown) | extracted | at most 10 mV | 0.0008 mV | 0.0007 mV | 0.0066 mV |
| powerdown_ready (powerdown) | extracted | at most 100 mV | 0.00007 mV | 0.00002 mV | 0.0046 mV |
| active_power (power) | extracted | at most 80 uW | 32.92 uW | - | - |
| power_ready_held, the project's row (power) | extracted | READY at least 0.9 AVDD | 1.000 | - | - |
| power_clamp_released, the project's row (power) | extracted | CLAMP at most 0.1 AVDD | 0.0000 | - | - |
| step_overshoot, the project's row (step) | extracted | at most 10 % of the step | 0.0004 % | 0.0094 % | 0.0003 % |
| loop_stability (loop; main loop at -6, 0, +6 uA, regulator at codes -5, 0, +60) | schematic | at least 45 degrees | 65.03 | 64.63 | 65.01 |
| cascode_tracking, the project's row (loop, codes -5, 0, +60) | schematic | at most 5 mV | 1.17 mV | 1.32 mV | 2.13 mV |
| model_agreement (model) | model against extracted | at most 3 % of AVDD | 0.395 % | 0.592 % | 0.287 % |
| model_centre, the project's row (model) | model of extracted | -100 to +100 nA | 1.85 nA | 9.14 nA | -3.03 nA |
| logic_bench (logic), failures | RTL and model | 0 | 0 | - | - |
| logic_reset (logic), unknown outputs | RTL | 0 | 0 | - | - |
| flow_setup (flow), worst of slow and fast, 5 % derate | routed gates | at least 0 ns | 8.780 ns | - | - |
| flow_hold (flow), worst of slow and fast, 5 % derate | routed gates | at least 0 ns | 0.129 ns | - | - |
| flow_routing (flow), violations | routed gates | 0 | 0 | - | - |

The neuron's slope resistors are rppd in legs with a 3-bit slope trim (TRIM2 to TRIM0), and the replica divider is split by a matched rppd gap, so that M3 and M4 stay in saturation at fast and the knees no longer move in (design notes, Transfer over the corners). At the untrimmed code the transfer error is 2.67 % at typ and 6.98 and 6.61 % at slow and fast, against 4.55 % at typ and about 14 and 17 % at slow and fast before. The trim bench (`benches/trim.py`) sweeps the extracted core's DC transfer at all eight codes in one ngspice run, about 18 s a corner, and the channel's transfer bench at each corner's best code gave 2.507, 3.410 and 3.711 % (`make trim_channel` on commit 2d588f3). The datasheet gives the code to set for each process corner (Slope trim). The transfer bench also prints VB's distance from AVDD/2 (vb_error_pct): 0.58 % at typ, 7.05 % at slow and 6.30 % at fast, which misses the architecture's 1 % away from typ and is listed in `signoff/pending` as transfer:vb_centre.

The wake bench runs on to 48 clocks after READY and prints how far VOUT moves over the last 2 us (at most 0.0004 % of VOUT in that run), and it prints no settle figure where VOUT moves by more than 0.01 %. Its slowest run took 16,861 Newton iterations (newton_iterations, printed and not judged). The transistor wake deck is kept as `make wake_transistors`; its nine runs and the mixed ones are compared in the design notes (Mixed and transistor wake runs side by side), where the mixed run read VOUT at READY up to 0.089 % of final closer and one bias line (VBNC, slow, code -60) 7 clocks earlier on commit ab10912, which is listed in `signoff/pending` as wake:mixed_agreement. `make wake_transistors` was not run again for this design.

The model bench (`benches/model.py`) sweeps the extracted core from -6 to +6 uA, fits the model's centre, slope, knees and levels and its pole in Python (`model/fit.py`), and runs the compiled model over the same currents. The logic bench (`benches/logic.py`) runs the sequencer RTL and the top's clock and output gates in Icarus, inside ngspice through d_cosim, around the compiled model. It sweeps PD's fall over one clock period, runs codes +60, 0 and -60 and both orders of RST_N and PD, and its reset test runs in Icarus alone. The flow (`flow/run_flow.py`) runs the stock ORFS flow on the sequencer with the PDK's slow (1.08 V, 125 C) and fast (1.32 V, -40 C) Liberty and a 5 % derate in the constraints, then times the routed design at each corner on its own.

The planted faults were all caught in that run:

| Fault | What it plants | Caught by |
|---|---|---|
| neuron_m4_as_m3 | M4's fingers drawn at M3's count and W/L in `layout/core.py` | transfer_error, 86.41 % |
| neuron_m4_as_m3_model | the same patch | model_centre, 3,634 to 26,185 nA |
| synapse_cascode_on_vbn | a synapse cascode gate on VBN | synapse_error, up to 623.5 nA |
| sequencer_ready_at_127 | READY at the 127th edge in `rtl/sequencer.sv` | logic_bench, 38 failures |
| sequencer_ready_at_127_control | the same patch, with the gate netlist rebuilt by `make -B sequencer` | control_ready, 127 clocks |
| core_m5_finger_as_m3 | one M5 finger drawn as M3 in `layout/core.py` | lvs of `signoff/core.toml` |

Each block's shortest bench was also run at the eight crossings of process, supply, temperature and passives, outside CI (`make crossings` and `make crossings_trimmed` on commit f9718ba, doc/crossings.rst). Every row that binds at every corner held at every crossing, both at the untrimmed code and at the code that the datasheet sets for each process. The transfer error at the untrimmed code was at most 4.36 % (ff, -40 C, 1.32 V), and VOUT was within 0.026 % of final at READY at every crossing.

The model also runs outside CI (doc/model_runs.rst). Over the 121 net codes its transfer error against the logistic is 2.97 %, 6.24 % and 6.40 % at typ, slow and fast at the untrimmed code (`make model_codes` on commit 2d588f3), against 4.62, 13.74 and 16.11 % before the slope trim. Over 200 instances whose centres spread with the typ centre sigma the error had a mean of 4.822 % and a worst of 4.833 % (`make model_spread` on commit eeafa86, before the slope trim); `make model_spread` was not run again for this design.

CI time: that run took 1952 s (32.5 minutes) on 8 cores, against the aim of 20 minutes, of which the spec group of signoff took 947 s and the planted faults 970 s. The wake runs took 105 to 135 s each, the transfer runs 248 to 265 s, the synapse runs 299 to 331 s and the control runs 308 to 348 s. The faults group reruns each fault's row at its corners one after another, so the control fault's three runs set it. The miss is listed in `signoff/pending` (ci:time); the clean-clone CI of commit c8583f8, before the slope trim, took 1662 s.

### Drawn core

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

Rows that are not met are listed with their reasons in `signoff/pending`.

### Checks not written

The specification asks for a script of the project's own that measures two of the kit's rules (LU.b and the spacing beside wide metal). signoff's drc runs the kit's deck, which holds both rules, and the project writes no copy of a check that signoff makes, so this script is not written. It stands in `signoff/pending` as own_rule_script.

## Setup and use

The project needs the IHP SG13G2 PDK under `PDK_ROOT` (default `/opt/pdk`), ngspice with the PDK's OSDI models and its d_cosim code model for Icarus, OpenVAF, Yosys, Icarus Verilog, OpenROAD with OpenROAD-flow-scripts under `FLOW_HOME` (default `/opt/orfs/flow`), Python 3 and `signoff`, the sign-off command. `signoff` is a tool that the project needs but does not contain. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failure is on the pending list.

Set up the Python packages, build the gate-level sequencer, compile the model (`make model`, into `build/model/anisig.osdi`) and draw the core:

```
python3 -m pip install -r requirements.txt && make all
```

Draw the core (`make layout`, part of `make all`), which writes `build/layout/core.gds`. While you change the drawing, `signoff extract signoff/core.toml` checks the match and writes `build/extracted/core.spice` in seconds.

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
| `make datasheet` | the datasheet's plots and layout pictures from a signoff run folder (`DATASHEET_RUN`, default `build/signoff/anisig`), `make model_spread` and `make flow` |

While you work on one bench, run it at one corner, for example `signoff sim signoff/anisig.toml transfer --corner typ`. CI (`.ci/run`) installs its packages, runs `make all` and `make test`, runs `signoff run` on each configuration and prints `signoff/pending`.

## Layout of the repository

| Folder | Contents |
|---|---|
| cells/ | one hand-written SPICE subcircuit a block; `synapse.spice` is written by `synapse.py` |
| benches/ | ngspice decks that signoff runs at each corner; `code_steps.spice` drives the synapse inputs of every bench, one code a window, and is written by `code_steps.py`; `buffer_open.spice`, the buffer's output stage with the cascode regulator opened for the loop bench, is written by `buffer_open.py` (`make generated` writes both); `centre_walk.spice` is the crossing search that the centre and drift benches include; `core_drive.spice` is the reference, bias, power gate, load and SUM drive around the core that the core bench and the model bench share; `mismatch_groups.py` writes the cells of `make centre_shares`; `crossings.toml` and `datasheet.toml` are the configurations of `make crossings` and `make aperture`, kept out of `signoff/` so that CI does not run them; `model.py` and `logic.py` are the model and logic command benches; `wake.sp` runs the sequencer and clock gate in Icarus through d_cosim with the bridge models of `bridges.spice`, which the logic bench shares, and `newton_iterations.py` reads its iteration count from the run log; `wake_transistors.sp` and `wake_transistors.toml` are the same wake run with the logic on transistors, kept out of `signoff/`, and both wake decks read their figures with `wake_measures.spice`; `control.sp` runs the power gate, the gate-level sequencer and the top's gates on transistors; `trim_drive.spice` drives TRIM2 to TRIM0 from each deck's trim parameter; `trim.py` is the trim command bench, `trim_channel.py` runs the channel's transfer bench at each corner's best code, and `trim_corners.toml` with `trim_table.py` make the datasheet's code table |
| rtl/, tb/ | the sequencer in SystemVerilog, its Icarus testbenches, the reset test, the top's clock and output gates for the logic bench, and the gate-level sequencer and clock gate for the wake bench (`anisig_wake.sv`, with its test `anisig_wake_tb.sv`) |
| flow/ | Yosys script and the gate-level SPICE writer for the sequencer; `run_flow.py`, `sta_corner.tcl` and `orfs/`, the stock ORFS flow with its settings and constraints |
| signoff/ | the configurations (whole channel, drawn core), the locked limits and the pending list |
| layout/ | `core.py`, the drawn core from the kit's PCells, and `plot.py`, which draws a layout's picture |
| doc/ | datasheet, design review, design notes, model runs, crossings; the plots and layout pictures, written by `datasheet_plots.py`; `area_estimate.py`, the macro's area estimate |
| tests/ | pytest cases, planted faults (two in circuits, one in the layout, one in the logic) |
| model/ | `anisig.va`, the core's Verilog-A model; `fit.py`, its fit; `runs.py`, the model runs outside CI |
