# anisig

anisig is a hard analog neuron for the always-on inference accelerator of a microcontroller, on IHP SG13G2 with sg13_lv devices. Four synapses steer signed multiples of a 100 nA unit onto a summing node, a class-AB current conveyor holds that node and copies the net current into a resistive-type sigmoidal neuron, and VOUT follows AVDD/(1 + exp(-n/10)) for the net code n from -60 to +60. A sequencer brings the channel out of power-down and raises READY at the 128th clock after PD falls.

```
IREF ─► bias ──── VBN VBNC VBP VBPC ──► synapse x4 ──► SUM ─► buffer ─► VOUT ─► (200 fF cap_cmim)
           └───── buffer biases ─────────────────────────────┘           │
X[3:0], W[3:0][4:0] ─► synapse x4             divider ─► VB ─► neuron ───┘
PD ─► power_gate ─► PDI/PDB, gated VDDL       CLK RST_N ─► sequencer (on VDDL) ─► CLAMP, READY
```

## Results

This is the first cut of the whole channel, on transistors and on the schematic, and of the drawn core. Each figure names the run that made it.

Every figure below comes from one run of `.ci/run` on a clean clone with an empty HOME (commit 62ce182, 2026-12-25, `signoff run signoff/anisig.toml` ended SIGNOFF OPEN), all on the schematic: nothing is extracted yet. typ is tt, 1.2 V, 27 C; slow is ss, 1.08 V, -40 C with wcs passives; fast is ff, 1.32 V, 85 C with bcs passives. Each cell gives the worst figure at that corner; a dash is a corner that the row does not name.

| Row (bench) | Limit | typ | slow | fast |
|---|---|---|---|---|
| transfer_error (transfer) | at most 8 % of AVDD (stretch 5 %) | 4.604 % | - | - |
| monotonic (transfer), smallest step | above 0 | 0.743 mV | 0.200 mV | 2.07 mV |
| swing_high (transfer) | at least 0.85 AVDD | 0.9627 | 0.9853 | 0.9189 |
| swing_low (transfer) | at most 0.15 AVDD | 0.0309 | 0.0116 | 0.0981 |
| follower_margin_n, the project's row (transfer) | at least 100 mV | 380.0 mV | 215.4 mV | 537.9 mV |
| follower_margin_p, the project's row (transfer) | at least 100 mV | 286.7 mV | 114.0 mV | 465.5 mV |
| centre_sigma (centre, 30 samples) | at most 60 nA | 42.05 nA | 34.95 nA | 50.04 nA |
| centre_drift, stretch (drift) | at most 30 nA | 4.91 nA | - | - |
| synapse_error (synapse) | at most 50 nA | 15.89 nA | 8.13 nA | 17.52 nA |
| wake_ready (wake, codes 60, 0, -60) | exactly 128 clocks | 128 | 128 | 128 |
| wake_settle (wake, codes 60, 0, -60) | at most 1 % of final | 0.214 % | 0.165 % | 0.033 % |
| powerdown_current (powerdown) | at most 200 nA | - | - | 107.6 nA |
| powerdown_clamp (powerdown) | at most 10 mV | 0.00017 mV | 0.00002 mV | 0.0059 mV |
| powerdown_ready (powerdown) | at most 100 mV | 0.00007 mV | 0.00002 mV | 0.0046 mV |
| active_power (power) | at most 80 uW | 32.69 uW | - | - |
| power_ready_held, the project's row (power) | READY at least 0.9 AVDD | 1.000 | - | - |
| power_clamp_released, the project's row (power) | CLAMP at most 0.1 AVDD | 0.000001 | - | - |
| loop_stability (loop, -6, 0, +6 uA) | at least 45 degrees | 65.04 | 68.47 | 65.04 |

The model, logic and flow rows are not built yet and stand in `signoff/pending`.

Since that run the loop bench also opens the buffer's cascode regulator, the regulator's pair was resized, and the step bench was added with the project's rows cascode_tracking and step_overshoot. Those benches have been run with `signoff sim` at typ, slow and fast only, not in CI. The resized pair moves the other figures little (at typ, centre sigma 42.14 nA against 42.05 nA and centre drift 4.71 nA against 4.91 nA, `signoff sim`). The smallest margin of loop_stability is now 65.04, 64.69 and 65.04 degrees at typ, slow and fast, cascode_tracking is missed at fast (25.7 mV at code +60, listed in `signoff/pending`), and the largest overshoot of a code step is 0.002, 0.015 and 0.026 %. The design notes (Current buffer) and the design review give the figures by code.

CI time: that run took 1490 s (24.8 minutes) on 8 cores, of which the spec group of signoff took 1328 s and the planted faults 155 s. Each wake run took 10.1 to 11.0 minutes in it (10.2 minutes at typ, code +60), and the power run 0.9 minutes. The nine wake runs still make two rounds on 8 cores. The wake deck drops PD after 0.55 us and stops 2.45 us after READY, the power bench starts in the state that a wake leaves, and the centre and drift benches walk from code 0 to the crossing. The design notes (Wake run cost, Wake lead and tail, Power bench, Centre and drift benches) give the figures before and after each change. A wake run still takes more than a third of signoff's 30-minute cap, which is listed in `signoff/pending`.

### Drawn core

The core (buffer, neuron and divider) is drawn by `layout/core.py` from the kit's SG13_dev PCells and signed off alone in `signoff/core.toml`. The figures below come from `signoff run signoff/core.toml -j 2` on commit 05e8b12, which ended SIGNOFF PASS. The swing rows run the core bench (`benches/core.sp`) on the extracted core, with the bias and power gate cells from their schematics, 6 uA drawn from or fed into SUM and VOUT loaded by a 200 fF cap_cmim.

| Check or row | Limit | typ | slow | fast |
|---|---|---|---|---|
| drc (kit deck, one thread a run) | no violation | no violation | | |
| lvs | match | 96 devices and 10 ports match | | |
| swing_high (core), VOUT/AVDD at +6 uA | at least 0.85 | 0.9637 | 0.9855 | 0.9231 |
| swing_low (core), VOUT/AVDD at -6 uA | at most 0.15 | 0.0327 | 0.0120 | 0.1083 |
| core_m5_finger_as_m3, planted layout fault | caught | caught by lvs | | |

The bounding box is 120.7 um by 190.0 um, so core.area_um2 is 22,934. The extracted netlist holds 221 devices (dummies, fingers and the two dummy resistors included) and 367 wiring capacitors. Mismatch is not simulated in this configuration, and the channel configuration still simulates core from its schematic (see `signoff/pending`).

![Core layout](doc/core_layout.png)

The picture is generated by `layout/plot.py` from the GDS (`make plot`). From the bottom, the rows hold the M4/M6 pair, the neuron and divider switches, the M3/M5 pair in four rows, then the buffer: its small NMOS devices, the input pair with the replica and the NMOS follower, the lower mirror, its output cascodes, the small PMOS devices, the PMOS followers in the SUM well beside the replica's well, and the upper mirror in two rows. Every matched pair is interleaved finger by finger (M3 with M5, M4 with M6, each diode line of a mirror with its output line), with a dummy at each end of every M3/M5 and M4/M6 row. The Metal4 trunks stand right of the rows, the MIM capacitor lies over them, and the slope resistors stand on the right between two dummies. The finger counts and sizes of M3 to M6 are the table `MATCHED` at the top of `layout/core.py`.

Rows that are not met, and parts that are not built yet, are listed with their reasons in `signoff/pending`.

### Checks not written

The specification asks for a script of the project's own that measures two of the kit's rules (LU.b and the spacing beside wide metal). signoff's drc runs the kit's deck, which holds both rules, and the project writes no copy of a check that signoff makes, so this script is not written.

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
