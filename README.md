# anisig

anisig is a hard analog neuron for the always-on inference accelerator of a microcontroller, on IHP SG13G2 with sg13_lv devices. Four synapses steer signed multiples of a 100 nA unit onto a summing node, a class-AB current conveyor holds that node and copies the net current into a resistive-type sigmoidal neuron, and VOUT follows AVDD/(1 + exp(-n/10)) for the net code n from -60 to +60. A sequencer brings the channel out of power-down and raises READY at the 128th clock after PD falls.

```
IREF ─► bias ──── VBN VBNC VBP VBPC ──► synapse x4 ──► SUM ─► buffer ─► VOUT ─► (200 fF cap_cmim)
           └───── buffer biases ─────────────────────────────┘           │
X[3:0], W[3:0][4:0] ─► synapse x4             divider ─► VB ─► neuron ───┘
PD ─► power_gate ─► PDI/PDB, gated VDDL       CLK RST_N ─► sequencer (on VDDL) ─► CLAMP, READY
```

## Results

The whole channel is on transistors, and the core (buffer, neuron and divider) is drawn and simulated from its extraction. The model, the logic bench and the sequencer's flow are not built yet.

Every figure in the first table comes from one run of `.ci/run` on a clean clone with an empty HOME (commit 8f13be9, 2026-12-25), in which `signoff run signoff/anisig.toml` ended SIGNOFF OPEN and `signoff run signoff/core.toml` ended SIGNOFF PASS. typ is tt, 1.2 V, 27 C; slow is ss, 1.08 V, -40 C with wcs passives; fast is ff, 1.32 V, 85 C with bcs passives. Each cell gives the worst figure at that corner, and a dash is a corner that the row does not name. In the column "core", extracted means that the row's bench simulated the extraction of the drawn core, with every other block (bias, synapses, power gate, sequencer) on its schematic; the loop bench builds the core from its schematic blocks to open its loops.

| Row (bench) | core | Limit | typ | slow | fast |
|---|---|---|---|---|---|
| transfer_error (transfer) | extracted | at most 8 % of AVDD (stretch 5 %) | 4.722 % | - | - |
| monotonic (transfer), smallest step | extracted | above 0 | 0.771 mV | 0.218 mV | 2.03 mV |
| swing_high (transfer) | extracted | at least 0.85 AVDD | 0.9618 | 0.9840 | 0.9201 |
| swing_low (transfer) | extracted | at most 0.15 AVDD | 0.0321 | 0.0126 | 0.1036 |
| follower_margin_n, the project's row (transfer) | extracted | at least 100 mV | 380.0 mV | 215.4 mV | 537.9 mV |
| follower_margin_p, the project's row (transfer) | extracted | at least 100 mV | 286.6 mV | 114.0 mV | 465.5 mV |
| centre_sigma (centre, 30 samples) | extracted | at most 60 nA | 25.12 nA | 20.91 nA | 29.70 nA |
| centre_drift, stretch (drift) | extracted | at most 30 nA | 4.76 nA | - | - |
| synapse_error (synapse) | extracted | at most 50 nA | 15.89 nA | 8.13 nA | 17.51 nA |
| wake_ready (wake, codes 60, 0, -60) | extracted | exactly 128 clocks | 128 | 128 | 128 |
| wake_settle (wake, codes 60, 0, -60) | extracted | at most 1 % of final | 0.481 % | 0.295 % | 0.064 % |
| powerdown_current (powerdown) | extracted | at most 200 nA | - | - | 105.6 nA |
| powerdown_clamp (powerdown) | extracted | at most 10 mV | 0.0005 mV | 0.0004 mV | 0.0061 mV |
| powerdown_ready (powerdown) | extracted | at most 100 mV | 0.00007 mV | 0.00002 mV | 0.0046 mV |
| active_power (power) | extracted | at most 80 uW | 33.08 uW | - | - |
| power_ready_held, the project's row (power) | extracted | READY at least 0.9 AVDD | 1.000 | - | - |
| power_clamp_released, the project's row (power) | extracted | CLAMP at most 0.1 AVDD | 0.0001 | - | - |
| step_overshoot, the project's row (step) | extracted | at most 10 % of the step | 0.017 % | 0.229 % | 0.008 % |
| loop_stability (loop; main loop at -6, 0, +6 uA, regulator at codes -5, 0, +60) | schematic | at least 45 degrees | 65.04 | 64.69 | 65.04 |
| cascode_tracking, the project's row (loop, codes -5, 0, +60) | schematic | at most 5 mV | 3.25 mV | 0.53 mV | 25.7 mV, missed |

cascode_tracking is missed at fast, code +60, where the regulator can't hold OUTB at DNB, and is listed in `signoff/pending` with its attempts. The model, logic and flow rows are not built yet and stand in `signoff/pending`. Over 200 samples at fast, on the schematic before the core was extracted, the centre sigma was 30.28 nA with a mean of -15.17 nA (`make centre200`, design notes, Centre offset).

The planted faults were all caught in that run: neuron_m4_as_m3 (M4's fingers drawn at M3's count and W/L in `layout/core.py`) gave a transfer error of 91.64 %, synapse_cascode_on_vbn a synapse error of up to 623.5 nA, and core_m5_finger_as_m3 failed lvs.

Each block's shortest bench was also run once at the crossings of process, supply, temperature and passives, outside CI (`make crossings`, doc/crossings.rst). Every row that binds at every corner held there. The transfer error at tt with wcs passives (8.62 %) and cascode_tracking at the two hot crossings at 1.08 V are listed in `signoff/pending`.

CI time: that run took 2391 s (39.9 minutes) on 8 cores, over the aim of 30 minutes, of which the spec group of signoff took 2079 s and the planted faults 282 s. Each wake run took 14.6 to 16.9 minutes in it, against 10.1 to 11.0 minutes before the core was extracted. Both misses are listed in `signoff/pending` (ci:time, ci:wake_run_time), and the design notes (Where a wake run's iterations go, CI time with the core extracted) give the profile and the attempts.

### Drawn core

The core is drawn by `layout/core.py` from the kit's SG13_dev PCells and signed off alone in `signoff/core.toml`, whose rows run the core bench (`benches/core.sp`) on the extracted core, with the bias and power gate cells from their schematics, 6 uA drawn from or fed into SUM and VOUT loaded by a 200 fF cap_cmim. The figures come from the same CI run.

| Check or row | Limit | typ | slow | fast |
|---|---|---|---|---|
| drc (the kit's deck) | no violation | no violation | | |
| lvs | match | 90 devices and 10 ports match | | |
| swing_high (core), VOUT/AVDD at +6 uA | at least 0.85 | 0.9617 | 0.9840 | 0.9204 |
| swing_low (core), VOUT/AVDD at -6 uA | at most 0.15 | 0.0322 | 0.0125 | 0.1035 |
| core_m5_finger_as_m3, planted layout fault | caught | caught by lvs | | |

The bounding box is 172.2 um by 180.4 um, so core.area_um2 is 31,056. The extraction holds 212 transistors (each drawn finger and dummy its own device), the slope resistors with their two dummies, the compensation capacitor and 2,317 fF of wiring capacitance. Mismatch is not simulated in this configuration; the centre rows of the channel configuration simulate it on the extraction.

![Core layout](doc/core_layout.png)

The picture is generated by `layout/plot.py` from the GDS (`make plot`). From the bottom, the rows hold the M4/M6 pair in two mirrored rows of two 30 um fingers, the neuron and divider switches, the M3/M5 pair in two rows, then the buffer: its small NMOS devices, the input pair with the replica and the NMOS follower, the lower mirror, its output cascodes, the small PMOS devices, the PMOS followers in the SUM well beside the replica's well, and the upper mirror in two rows. Every matched pair is interleaved finger by finger (M3 with M5, M4 with M6, each diode line of a mirror with its output line), with a dummy at each end of every M3/M5 and M4/M6 row. The Metal4 trunks stand right of the rows, the MIM capacitor lies over them, and the slope resistors stand on the right between two dummies. The finger counts and sizes of M3 to M6 are the table `MATCHED` at the top of `layout/core.py`, and the inner nets that the transfer bench probes are labelled in the top cell.

Rows that are not met, and parts that are not built yet, are listed with their reasons in `signoff/pending`.

### Checks not written

The specification asks for a script of the project's own that measures two of the kit's rules (LU.b and the spacing beside wide metal). signoff's drc runs the kit's deck, which holds both rules, and the project writes no copy of a check that signoff makes, so this script is not written. It stands in `signoff/pending` as own_rule_script.

## Setup and use

The project needs the IHP SG13G2 PDK under `PDK_ROOT` (default `/opt/pdk`), ngspice with the PDK's OSDI models, Yosys, Icarus Verilog, Python 3 and `signoff`, the sign-off command. `signoff` is a tool that the project needs but does not contain. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failure is on the pending list.

Set up the Python packages and build the gate-level sequencer:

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

Three longer runs stay outside CI, and their results are recorded in `doc/`:

| Target | Run |
|---|---|
| `make centre200` | the centre bench over 200 samples at fast, into `build/centre200` (design notes, Centre offset) |
| `make centre_shares` | the centre bench with mismatch in one device group at a time, 60 samples at fast (`SHARES_CORNER` and `SHARES_SAMPLES` change them) |
| `make crossings` | the transfer, loop, powerdown and synapse benches at the crossings of the specified ranges, from `benches/crossings.toml`, into `build/crossings` (Crossings, in doc/) |

While you work on one bench, run it at one corner, for example `signoff sim signoff/anisig.toml transfer --corner typ`. CI (`.ci/run`) installs its packages, runs `make all` and `make test`, runs `signoff run` on each configuration and prints `signoff/pending`.

## Layout of the repository

| Folder | Contents |
|---|---|
| cells/ | one hand-written SPICE subcircuit a block; `synapse.spice` is written by `synapse.py` |
| benches/ | ngspice decks that signoff runs at each corner; `code_steps.spice` drives the synapse inputs of every bench, one code a window, and is written by `code_steps.py`; `buffer_open.spice`, the buffer's output stage with the cascode regulator opened for the loop bench, is written by `buffer_open.py` (`make generated` writes both); `centre_walk.spice` is the crossing search that the centre and drift benches include; `mismatch_groups.py` writes the cells of `make centre_shares`; `crossings.toml` is the configuration of `make crossings`, kept out of `signoff/` so that CI does not run it |
| rtl/, tb/ | the sequencer in SystemVerilog and its Icarus testbench |
| flow/ | Yosys script and the gate-level SPICE writer for the sequencer |
| signoff/ | the configurations (whole channel, drawn core), the locked limits and the pending list |
| layout/ | `core.py`, the drawn core from the kit's PCells, and `plot.py`, its picture |
| doc/ | design review, design notes, the core's picture (written by `layout/plot.py`) |
| tests/ | pytest cases, planted faults (two in circuits, one in the layout) |
