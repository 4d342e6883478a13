Design review
=============

The plan of the channel was read before any design work, by readers who had no part in it and got only the requirements and the plan. They worked cases by hand (square-law and EKV estimates with the PDK's thresholds, off-currents and mismatch library, and its standard-cell Liberty files); nothing was simulated in the review. A second reading of the plan and the specification added case 17. The table keeps each case, its fix in the plan, and the bench or run that covers it now. A row whose part is not built yet says so, and that part is listed in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 4 36 12 28 20

   * - #
     - Failing case
     - Severity
     - Fix, or why none
     - Covered by
   * - 1
     - Centre slope taken from the output conductance of M3 and M4: 300 kOhm needs 3.3 uS at code 0, and with the gates at AVDD/2 the current fixes W/L, so the centre sigma is 800 nA at L = 0.5 um and 41 nA only at L = 10 um, where the slope is 5 times too steep.
     - blocks centre_sigma, transfer_error
     - M3 to M6 about 10 um long at about 2 uA. The slope comes from two rhigh resistors of 2R, VOUT to each rail; the upper one opens in power-down.
     - centre bench, 30 samples at typ, slow and fast; transfer at typ
   * - 2
     - Neuron current of 7 uA at minimum length gives R of 107 kOhm from DIBL, and VOUT at +2 uA at 0.68 AVDD instead of 0.88.
     - blocks transfer_error
     - As case 1.
     - transfer at typ
   * - 3
     - VB is AVDD/2 only where the two thresholds are equal. At 10 um, literal mobility ratios put VB at 0.52 V, a 6.7% error at code 0 and a crossing near code +2.7.
     - blocks transfer_error and the centre bench
     - kp*S3 = kn*S4 with the PDK's current factors at the chosen length; the resistor ratio centres VOUT; the centre bench searches codes -10 to +10; the transfer bench prints VB/AVDD.
     - transfer (vb_frac) and centre at every corner
   * - 4
     - Neuron current moves 4.1 times up at fast and 32 times down at slow at 0.13 um, so VOUT at -6 uA reaches only 0.19 to 0.32 AVDD at fast.
     - blocks swing_low at fast
     - Long devices. Swing is budgeted on absolute currents at fast (case 17 corrects the upper side). M1 and M2 take their own length to place the knees.
     - transfer swing figures at every corner
   * - 5
     - Buffer headroom at 1.08 V, ss, -40 C: the upper half needs 0.59 to 0.69 V with SUM at 0.54 V, which one sum over both halves hid; the PMOS follower gate sits 0.04 V above AVSS at -6 uA.
     - blocks synapse_error, swing and loop_stability at slow
     - Each half budgeted alone. SUM held at VREFS of 0.45 AVDD. PMOS follower in its own well tied to SUM. Follower gates at least 0.1 V inside the rails.
     - transfer bench prints the follower gate margins at codes +60 and -60 (nfollower_margin_mv, pfollower_margin_mv), judged by the project's rows follower_margin_n and follower_margin_p at every corner; synapse and transfer at slow; loop at -6, 0 and +6 uA
   * - 6
     - With CLK running in power-down, 11 flops of the sequencer draw 3.5 uA at 1.32 V; with CLK stopped, their leakage at ff, 85 C is still 200 to 480 nA.
     - blocks powerdown_current
     - CLK reaches the flops through CLK OR PD OR READY. The sequencer and the synapse decode sit on VDDL behind a PMOS header opened by PD. CLAMP and READY leave through always-on gates. PDL holds the logic in reset until VDDL is up.
     - powerdown bench at fast with CLK toggling; wake bench; sequencer testbench
   * - 7
     - The power bench ran the channel alone and missed 3 to 4 uW of clock power.
     - degrades margin
     - The power bench runs the whole macro after READY. It starts in the sequencer state that a wake leaves, so the CLK pin toggles into the clock gate as after a wake.
     - power at typ; the project's rows power_ready_held and power_clamp_released hold READY and CLAMP through the run
   * - 8
     - A planted S2 = S4 fault moves the lower tail toward f, so it can't fail transfer_error.
     - blocks a planted fault
     - The planted fault draws M4 at the W/L of M3.
     - fault on transfer_error
   * - 9
     - READY comes at edge 129 at some corners when PD falls inside a flop's recovery window around a CLK edge.
     - can fail wake_ready
     - Aperture written in the datasheet. Benches drop PD in the middle of the CLK low phase. The testbench sweeps PD's fall across one period.
     - logic bench (16 offsets of PD's fall over one period, around the model); wake bench; the aperture bench on transistors (4.0 to 4.5 ns at typ, 5.5 to 6.0 ns at slow, 3.0 to 3.5 ns at fast), written in the datasheet
   * - 10
     - A 3 pF IREF node that carries the unit gates is within 0.1% only at clock 60 at slow, and VBP near clock 100, after CLAMP releases at 64.
     - degrades wake_settle
     - Unit gates driven by regenerated 1 to 2 uA branches. IREF node at most 2.5 pF with the source.
     - wake bench prints the clock at which each bias line settles
   * - 11
     - VOUT settles in 1.3 to 3.7 us of the 4 us after CLAMP releases at slow, code 0, with R_eff of 0.9 to 1.6 MOhm.
     - degrades wake_settle
     - Resistors hold R near 330 kOhm at every corner. VOUT capacitance at most 0.35 pF.
     - wake bench at code 0
   * - 12
     - About 1,500 PSP devices over three 13 us wake cycles take 9 to 47 minutes a corner.
     - misses the CI aim
     - Clock stopped in power-down and after READY, PD high for 0.55 us (2 us in the first cut), one PD cycle and one code a run. One typ run is timed first. The power bench starts in the state that a wake leaves instead of waking the macro.
     - CI time in the README: 1683 s on the clean-clone run of commit eeafa86, within the aim of 30 minutes, with the mixed-signal wake runs taking 90 to 121 s each (2326 s and wake runs of 13.3 to 14.9 minutes on transistors at commit 3f187e8); over the later design aim of 20 minutes, listed in ``signoff/pending`` as ci:time
   * - 13
     - The crossings left out fast and hot at low supply.
     - degrades margin
     - Added, with ss at 85 C and 1.08 V, ff at -40 C and 1.32 V, ss at -40 C and 1.32 V, and passives against transistors.
     - one run of ``make crossings`` outside CI (Crossings, Results); the transfer error at tt with wcs passives misses 8 % and is listed in ``signoff/pending``
   * - 14
     - In power-down the follower gates float once VBA goes to its rail.
     - degrades powerdown_current
     - Follower gates forced to their rails by PD.
     - powerdown bench at fast
   * - 15
     - A 30-sample sigma reads up to 1.21 times high, so 40 nA at typ can fail at fast.
     - degrades centre_sigma
     - Centre target of 40 nA at every corner.
     - centre bench at three corners
   * - 16
     - The layout paragraph pairs M3 with M4, but a PMOS and an NMOS can't share one interdigitated diffusion.
     - would block the drawn core
     - The matched pairs are M3 with M5 and M4 with M6.
     - lvs in ``signoff/core.toml``, and the centre bench on the extracted core
   * - 17
     - The upper swing budget had the wrong direction. At +6 uA VOUT settles where the neuron sinks 6 uA, and the sink current (M1 + M4 + resistor - M3) rises with VOUT. A neuron that sinks at least 7 uA at 0.85 AVDD, as first budgeted, holds VOUT below 0.85 AVDD.
     - blocks swing_high
     - The upper target is now at most 5 uA of sink current at 0.85 AVDD at fast, mirroring the lower side. The neuron was sized to it from the start.
     - transfer swing figures at every corner

Review of the first cut
-----------------------

The first cut of the whole channel was read again before the core was drawn: its netlists as a designer reads them, its CI run repeated on another machine of the same kind, and the wake deck profiled with ngspice's ``rusage all``. The cases below are that reading's, with the runs that cover them now.

.. list-table::
   :header-rows: 1
   :widths: 4 36 12 28 20

   * - #
     - Failing case
     - Severity
     - Fix, or why none
     - Covered by
   * - 18
     - A wake run took 1,582 to 1,763 s in CI on another 8-core machine, against signoff's cap of 1,800 s a run. At typ, code +60 the deck took 100,218 Newton iterations, 88 % of its time in device evaluation, and extraction adds devices.
     - blocks every landing on a slower machine
     - PD falls after 0.55 us and the run stops 2.45 us after READY (4 to 5 % fewer iterations), and the power bench starts in the state that a wake leaves. A profile shows that 93 % of the iterations follow the clock through the kit's cells, which already take no more time points than they need at the default step control. Every looser step control that was tried stopped at some corner. The wake bench then became mixed signal: the sequencer's gate netlist and the clock gate run in Icarus, and every other part stays on transistors.
     - the wake bench's newton_iterations: 15,662 to 19,336 and runs of 90 to 121 s in the clean-clone CI of commit eeafa86, against 92,278 to 101,022 for the same runs with the logic on transistors (``make wake_transistors``, design notes, Mixed and transistor wake runs side by side)
   * - 19
     - The buffer's output cascode regulator (XMGA, XMGB, XMGL1, XMGL2 driving GC) is a feedback amplifier whose stability is not shown. At code -60 VOUT is too low for the output stack, GC rails, and an AC run finds no unity-gain crossing, which voids the loop run.
     - blocks loop_stability
     - The loop bench opens the regulator at GC as well as the main loop, and prints both margins as phase_margin_deg. The regulator is opened at codes -5, 0 and +60, where it is linear, and the bench prints OUTB - DNB there for the project's row cascode_tracking (at most 5 mV). Its pair is 5u/0.5u, for 60 degrees at code +60, slow. At fast, code +60, GC would have to fall to about 20 mV, so OUTB sits 25.7 mV above DNB.
     - loop bench at every corner: smallest margin 65.03, 64.62 and 65.01 degrees and cascode_tracking 1.18, 1.38 and 2.09 mV at typ, slow and fast in the clean-clone CI of commit eeafa86 (25.7 mV at fast before each half of the class-AB stage got a minimum current, case 32); 1.32 and 2.14 mV at the two hot crossings at 1.08 V
   * - 20
     - The centre sigma was 42, 35 and 50 nA at typ, slow and fast (30 samples, schematic), against the 40 nA target, and each extracted finger draws its own width error.
     - degrades margin of centre_sigma
     - M3 to M6 are written as the drawn fingers. The offset was split by device group: the single 0.75 um finger of M4 and of M6 set two thirds of the variance. M4 and M6 became two 1.125 um / 30 um fingers each, and the buffer's lower mirror now sets most of the offset.
     - centre bench on the extracted core at three corners: 24.50, 25.31 and 29.62 nA at typ, slow and fast in the clean-clone CI of commit eeafa86; 200 samples at fast, 30.28 nA on the schematic (``make centre200``, design notes, Centre offset)
   * - 21
     - The benches drove the synapse codes in three ways.
     - degrades upkeep
     - One file, ``code_steps.spice``, with one code a window, which each deck defines as SPICE functions. Every figure moved by less than 1e-4 of its value.
     - tests of the decode against a Python decode; before and after figures in the design notes (Synapse code drive)
   * - 22
     - The loop bench builds the core from its blocks, so it stays on the schematic once the core is drawn.
     - hides the extracted core from the stability check
     - The loop bench says so. The step bench steps the code from 0 to -60, 0, +60 and 0 through the channel, so it runs on the extracted core, and prints the largest overshoot for the project's row step_overshoot (at most 10 %).
     - step bench at every corner: 0.004, 0.084 and 0.001 % at typ, slow and fast in the clean-clone CI of commit eeafa86
   * - 23
     - The planted fault neuron_m4_as_m3 patched cells/neuron.spice. Once core has its layout key, the extraction of the unchanged layout is simulated, and the fault is no longer caught.
     - blocks CI
     - The fault patches ``layout/core.py`` (M4's fingers drawn at the count and W/L of M3's) and is rebuilt by ``make layout``. The probed inner nets of the core are labelled in the layout, so the transfer bench still finds them in a faulty layout that does not match.
     - faults check on transfer_error: 91.50 % under the fault in the clean-clone CI of commit 3f187e8; its second entry fails the project's row model_centre (16,130 to 31,182 nA)

Review of the plan beyond the specification
-------------------------------------------

With every row of the specification built, the plan of the work beyond it (architecture.md, Beyond the specification) was read by a reviewer who had no part in it, by reading and hand arithmetic on the project's recorded figures; nothing was simulated in that reading. Cases 27 to 31 are the reviewer's and were fixed in the plan. Cases 32 to 36 come from reading the landed design, its clean-clone CI run and its waveforms. A case whose fix comes with later work says so, and its part is listed in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 4 36 12 28 20

   * - #
     - Failing case
     - Severity
     - Fix, or why none
     - Covered by
   * - 27
     - The fault synapse_cascode_on_vbn patches cells/synapse.spice and builds nothing. Once the synapse is drawn and its extraction simulated, the unchanged layout runs and synapse_error stays near 16 nA, so the fault is not caught.
     - blocks CI once the synapse is drawn
     - The fault moves into the synapse's layout script in the commit that draws it (one group's cascode gates drawn on VBN, rebuilt by ``make layout``). A redrawn core regenerates its own fault patches in the same commit.
     - faults of the channel configuration with the synapse extracted: the patch of ``layout/synapse.py`` draws the group of eight's cascode gates on VBN and fails synapse_error with 177.5 to 334.5 nA (clean-clone CI of commit d457549)
   * - 28
     - A slope trim can't remove the error at fast: at ff, -40 C, 1.32 V the slope is within 6 % of typ and the error is still 9.74 %, because the knees move in (0.489 and 0.627 AVDD at fast against 0.414 and 0.667 at typ) and VB sits at 0.539 AVDD.
     - misses the aim of 8 % at every corner
     - The knee floor was measured first (9.83 % at ff, -40 C, 1.32 V and 13.54 % at fast with the slope scaled to typ) and acted on. Moving the follower gates alone left 9.15 % at fast, and most of the floor came from M3 and M4 (case 37).
     - transfer at ff_cold_high and at fast with R scaled (design notes, Knee floor); trim_best and transfer_error_corners
   * - 29
     - An eight-code trim search on the whole channel costs 28 to 37 minutes a corner. A mixed-signal wake target of 15,000 Newton iterations sits below what the CLK source's edges alone take.
     - misses the CI aim
     - The trim search runs on the core's DC sweep in one command bench. The wake target is 20,000 iterations at the slowest corner and code, measured on a slice first.
     - the wake bench's newton_iterations, at most 19,336 (slow, code 0) in the clean-clone CI of commit eeafa86; the trim bench takes about 18 s a corner on the extracted core (``make trim`` on commit 2d588f3)
   * - 30
     - With code 4 as the untrimmed part and steps of 8 % of R, the trim can't reach 1.3 R and sits off-centre.
     - degrades margin at slow
     - Code 3 is the untrimmed part, and codes 0 to 7 give 0.76 to 1.32 R.
     - trim bench at typ, slow and fast (best codes 4, 1 and 7)
   * - 31
     - The sequencer routed on its 100 by 100 um die with the platform's ring holds the flow's clock and hold buffers, so a macro LVS against the Yosys netlist fails, and the block is five times its cell area.
     - blocks the macro's lvs and area
     - The flow runs on a die fitted to the cells with no ring, fed by the macro's VDDL and AVSS trunks, and the sequencer's SPICE is written from the routed netlist.
     - lvs of ``signoff/anisig_macro.toml``: the macro against ``cells/anisig.spice`` and the sequencer block (1,524 um2) alone against its routed netlist; the control, power and wake benches on the routed netlist
   * - 32
     - VBQ came within 0.1 % of final only at clock 125 of 128 at slow, code +60, with the core extracted. At code +60 the lower half of the class-AB stage is idle, and after power-down GC, DN and DNB are still far from their operating points when READY rises (GC 0.03 mV against 346 mV at 8.5 us in a probe at slow), and VBQ follows them by about 3 mV. The same idle half is why cascode_tracking failed at fast, code +60.
     - erodes the wake margin
     - Each half of the class-AB stage carries a minimum current of about 0.65 uA from two matched VBA copies, one feeding DN and one sinking from DP through a cascoded NMOS mirror, so the two cancel at VOUT. The lower mirror is four times larger and the output cascodes narrower, which keeps the centre sigma and the regulator's range (design notes, Class-AB stage's idle half).
     - the project's row bias_settled (latest bias-line settle clock, at most 100) on every wake run: at most 99.2 clocks (VREFS, slow, code 0) in the clean-clone CI of commit eeafa86, where VBQ settles by clock 75; at most 87.2 over the cube at code -60
   * - 33
     - At code -60 VOUT is about 40 mV, so 1 % of final is 0.4 mV, and a wake run at ff, -40 C, 1.08 V with bcs passives taken on to 40 us gave 1.69 %. DP, the gate line of the idle upper mirror, is held at AVDD in power-down and comes down on the idle current alone after PD falls.
     - misses the specification inside its range
     - As case 32. The crossings become the whole cube of ss and ff at both supplies and temperatures.
     - the wake at code -60 at the eight corners of the cube (Crossings, in doc/): at most 0.123 % (slow), ``make wake_cube`` on commit 950e045; the project's row wake_settle_margin (at most 0.5 % at typ, slow and fast): 0.066, 0.123 and 0.022 % in the clean-clone CI of commit eeafa86
   * - 34
     - The drawn core takes 31,056 um2 with about 13 % of it under devices, so empty core would set the macro's area, and SUM and VOUT run long.
     - wastes area, adds wire load
     - The core is redrawn compactly, at most 15,000 um2, keeping every matching rule.
     - core.area_um2 from signoff's lvs of the core: 14,988 (commit 2d588f3)
   * - 35
     - The clean-clone CI of commit 3904474 ended SIGNOFF FAIL: signoff builds the two neuron faults side by side with ``make layout``, the kit's PCell library writes and deletes its modules in one temporary folder, and one build lost its file.
     - CI fails at random
     - Each layout build gets a temporary folder of its own from the Makefile's rule (design notes, Layout builds side by side).
     - the faults of the channel configuration in the clean-clone CI of commit eeafa86; an import test in which 7 of 48 parallel imports failed with one folder and none with their own; every later block (synapse, bias, power gate) is drawn through the same pattern rule, and the nine planted faults of the clean-clone CI of commit d457549 were caught
   * - 36
     - The wake bench took VOUT's final value as its mean over 10.5 to 11 us, but at code -60 VOUT still rises there, so settle_error_pct read 0.469 % at typ against 0.545 % with a final value taken at 40 us.
     - a check that reads a miss as a pass
     - The run goes on after READY until VOUT moves by less than 0.01 % over the last 2 us, the bench prints that drift as vout_final_drift_pct, and it prints no settle figure where the drift is larger.
     - vout_final_drift_pct on every wake run: at most 0.0016 % (slow, code 0) in the clean-clone CI of commit eeafa86
   * - 37
     - At fast the transfer error stays at 13.54 % with the slope resistors scaled to the typ R/AVDD (9.83 % at ff, -40 C, 1.32 V), so no slope trim can meet 8 %. M3 and M4 leave saturation near 0.3 and 0.7 of AVDD, because the diode pair's overdrives add up to AVDD minus both thresholds, which is largest at ff, hot and 1.32 V.
     - blocks the transfer over the corners
     - The divider's two diodes stand on either side of a matched rppd gap of 250 kOhm. M3 and M1 take VBP above it, M4 and M2 take VBN below it, so the gap takes the excess voltage and spreads the follower gates with the divider current. The slope legs are 40.4 um for equal error at slow and fast at code 3.
     - trim bench and transfer_error_corners at slow and fast; ``make crossings`` at code 3 (doc/crossings.rst)
   * - 38
     - With PMOS and NMOS trim switches of the same width, the centre moved by 10.0 to 11.2 nA between codes 0 and 3, against the 10 nA target: three PMOS switches in series have about 2.7 times the on-resistance of three NMOS ones, which moves the Thevenin voltage of the slope resistors by a few millivolts, and R divides that offset differently at each code.
     - misses the centre target
     - The PMOS trim switches are 3 um wide against 1 um for the NMOS ones.
     - centre_trim at typ, slow and fast
   * - 39
     - The drawn synapse (6,429 um2) and bias (9,814 um2) with the core put the drawn blocks at 51,048 um2, and the macro estimate with the sequencer and 1.2 times for the wiring between the blocks at 63,178 um2, against the 0.05 mm2 planned for the macro.
     - misses the macro's area
     - The synapse's decode and switches and the bias's replica rows and divider column were drawn more compactly (5,583 and 6,509 um2), and the macro is placed in two columns with its wiring over the blocks.
     - anisig.area_um2 of ``signoff/anisig_macro.toml``: 49,210 um2

Findings on the drawn macro
---------------------------

These cases come from runs of the drawn macro's extraction with the logic on transistors.

.. list-table::
   :header-rows: 1
   :widths: 4 36 12 28 20

   * - #
     - Failing case
     - Severity
     - Fix, or why none
     - Covered by
   * - 40
     - At slow READY pulsed to 1.11 V after PD's fall: its gate took PDB, which opens before VDDL is up.
     - false READY edge
     - READY's gate takes PDL, as CLAMP's.
     - ready_held_low, worst 0.841 mV in CI 048275b
   * - 41
     - The datasheet's VOUT error at READY came from the sequencer in Icarus, READY's load was not stated, and no power-up order was given.
     - misleads a user
     - The datasheet states all three.
     - datasheet, Operating conditions and Integration notes
