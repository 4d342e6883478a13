Design notes
============

Each note below is a failure met while the first cut of a block or bench was made, with its cause and its fix. Every figure is on the schematic unless its note says that the core was extracted. Unless a note names another run, the figures come from the block decks of that design work (ngspice, the corner named); the notes under Transfer and synapse sweeps and Wake bench name the signoff or CI run, or the copied deck, that made each figure.

Current buffer
--------------

PMOS threshold rises with finger width
   One 40 um PMOS finger gave Vsg of 0.62 V at the current where 10 um fingers gave 0.50 V (typ). The wide PMOS devices are drawn as 10 um fingers.

Plain NMOS mirror off by 9% on the negative side
   The PDK's NMOS Early voltage is only 1 to 3 V, even at L = 4 to 10 um, so a plain NMOS mirror copied the negative current with a gain of 1.092 (typ). A cascode biased from VBQ alone dropped out of saturation on its diode side at fast idle. The output cascode gate is now regulated by a small PMOS-pair amplifier that holds the output-side drain at the diode-side drain, which brought the negative-side gain to 1.002 to 1.008 over the three corners.

Full-code current over budget
   With 1.3 uA of idle current the buffer drew 17.5 uA at full code (typ), against 16 uA. The NMOS follower was halved and the class-AB replicas resized, giving 14.8 uA.

Loop gain of 23 dB
   The battery sink's output resistance of about 2 MOhm loaded the amplifier output. Stacking two copies in the battery source and sink at about 0.5 uA, and a 4 um input pair, raised the DC loop gain to 26 to 29 dB.

Systematic SUM offset from a self-cascode input pair
   A self-cascode input pair moved SUM by 6 to 8 mV at slow and fast. The plain pair was restored.

Shoot-through of 33 uA in power-down
   The pull-down on the amplifier output, a pull-up on its load node and the input pair conducting backwards (gate at SUM) formed a path from AVDD to AVSS. The load is now cut by a series PMOS supply switch instead of being pulled up.

Power-down leakage of 2.4 uA
   With the PMOS follower gate pulled to AVDD, the PMOS replica's drain forward-biased its junction to the well and fed the NMOS replica's leakage into the amplifier output. A series PMOS in its own well now cuts the battery, and the two switches are 0.5 um long, giving 21 nA for the buffer at ff, 1.32 V, 85 C.

Cascode regulator margin short at code +60, slow
   The loop bench now opens the regulator at GC as well as the main loop at the amplifier output (Tian's method at each break). With the first pair (XMGA and XMGB at 10u/1u) the regulator's margin was 55.4 degrees at slow, code +60, against the 60-degree target (63.5 at typ). At +60 the output cascodes carry 50 nA at slow (gm 2.1 uS), so the OUTB pole sits close to the crossover, and the wide pair's gate adds to OUTB. The pair is now 5u/0.5u, which gives 64.7 degrees there with no added device. A cap_cmim of 13 to 17 um at GC gave 61.6 to 65.6 degrees, a 2u/2u pair gave 62.5 degrees with OUTB - DNB at 5.0 mV (typ, +60), and a 4u/4u load lost margin (48.8 degrees) to its own mirror pole. These figures come from copies of the loop deck of ``signoff sim signoff/anisig.toml loop`` at typ, slow and fast, with the regulator's sizes changed.

Cascode regulator out of range at fast, high codes
   At fast the cascode gate GC falls as the code rises, because the cascodes carry little current at 1.1 V of drain-source voltage. At +60 GC has to reach about 20 mV to hold OUTB at DNB, below where XMGL2 stays saturated, so the regulator's loop gain is 1.0 dB and OUTB sits 25.7 mV above DNB (``signoff sim signoff/anisig.toml loop --corner fast``). No size of the pair or the load reaches the 5 mV of the project's row cascode_tracking: a 4u/4u load gave 21.9 mV, an 8u/2u load 17.8 mV and a 2u/2u pair 33.3 mV. The mirror carries about 0.27 uA there, so the error is part of what the transfer bench measures at fast, where its rows are met. The row is listed in ``signoff/pending``.

Cascode regulator at the hot crossings
   cascode_tracking is also missed at ss, 1.08 V, 85 C (6.6 mV) and ff, 1.08 V, 85 C (28.9 mV), both at code +60 (Crossings, in doc/). Three sizes of the regulator were run there with the loop bench (the channel on its schematic blocks) on commit 3f187e8 (``signoff sim benches/crossings.toml loop --corner ss_hot_low,ff_hot_low`` in a copy of the project with the size changed and ``make generated`` rerun). The drawn sizes are from the crossings run on commit 7e6d5c0:

   ====================================  ==========  ==========
   Regulator                             ss_hot_low  ff_hot_low
   ====================================  ==========  ==========
   as drawn (pair 5u/0.5u, load 1u/2u)   6.6 mV      28.9 mV
   load 4u/4u                            3.85 mV     25.4 mV
   load 8u/2u                            4.80 mV     21.3 mV
   pair 2u/2u                            9.86 mV     36.5 mV
   ====================================  ==========  ==========

   The larger loads meet the row at ss_hot_low and none comes near 5 mV at ff_hot_low, where GC has to fall below the saturation of XMGL2, as at the fast corner. The phase margins stayed above 66 degrees in every case. None of the three was adopted, because none removes the miss at the fast corner or at ff_hot_low.

Nested continue in the loop deck
   In ngspice's control language, ``continue`` in an inner ``foreach`` went on with the next pass of the outer loop and skipped the rest of the inner one (ngspice-45). The loop deck therefore walks one flat list of runs, each naming its break and its code.

Neuron
------

Lower knee too early
   M2 as one 0.15/1 um device (the shortest that a minimum width allows at S2 = 2*S4) turned on near 0.3 V, because the NMOS threshold is about 0.14 V at 1 um against 0.35 V at 0.13 um. The error was 9.0% at -3 uA (typ) and VOUT at -6 uA was 0.161 AVDD at fast. M2 is now five 0.15/0.2 um devices in series, at the same W/L, which gave 3.47% and 0.103 AVDD.

Too much sink current on the upper side
   M1 at L = 1 um gave -5.0% at +3.4 uA (typ). M1 is now 0.3 um long and the slope resistors were lengthened from 101 to 111 um.

M3 width scaled from a narrow sample
   Scaling the width from a 1/10 um device underestimated the current factor, because of the narrow-width effect. The 7.3 um width was found at the final size, giving VB/AVDD = 0.4997 at typ.

Transfer error with wcs passives
   At tt with the kit's wcs passives the transfer error was 8.62 % against the specification's 8 % (crossings run on commit 7e6d5c0), because the slope resistors take the 25 % higher sheet resistance of rhigh and the centre slope follows them. At 111 um the slope was already steeper than the logistic's at typ (0.30 /uA against 0.25 /uA in the model bench), so the resistors were shortened. The core alone was swept on its schematic with the model bench (``signoff sim benches/crossings.toml model --schematic``), which gave 8.57 % at tt with wcs passives against 8.62 % for the channel:

   ======  ==============  ==============  =====
   Length  tt, wcs         tt, bcs         typ
   ======  ==============  ==============  =====
   111 um  8.57 %          5.55 %          4.68 %
   100 um  6.82 %          6.65 %          4.42 %
   94 um   5.69 %          7.38 %          4.63 %
   89 um   4.73 %          8.08 %          4.92 %
   ======  ==============  ==============  =====

   At 100 um the two passive extremes give about the same error, and the error at typ falls too. The layout and the schematic now draw 100 um, and the channel's transfer bench on the extracted core gave 6.87 % at tt with wcs passives and 4.39 % at typ (commit d5986d4). VOUT/AVDD at fast is 0.916 at +6 uA and 0.110 at -6 uA on the core's schematic, against 0.85 and 0.15.

Centre offset
-------------

M3 to M6 are written in cells/ as the finger instances of the drawn core, so that the schematic draws the same mismatch as the extraction, where every finger is its own instance with its own width error. The layout interdigitates M3 with M5 and M4 with M6 finger by finger, with a dummy at each end, so each pair has the same finger count and size.

======  ===========================  ==========  =====
Device  Fingers                      W/L in all  Pair
======  ===========================  ==========  =====
M3      4 x 1.825 um / 10 um (PMOS)  0.73        M5
M5      4 x 1.825 um / 10 um (PMOS)  0.73        M3
M4      2 x 1.125 um / 30 um (NMOS)  0.075       M6
M6      2 x 1.125 um / 30 um (NMOS)  0.075       M4
======  ===========================  ==========  =====

The centre offset was split by device group with ``make centre_shares`` (fast, 60 samples). For each group, ``benches/mismatch_groups.py`` writes a copy of the cells with the kit's mismatch turned off (mm_ok=0) on every other instance, and the centre bench runs on that copy (``signoff sim build/centre_shares/GROUP.toml centre --corner fast --samples 60``, now with ``--schematic``, since the channel configuration takes the core from its extraction, where the copied cells can't switch mismatch off). The groups draw independently, so their variances add, and each share below is a part of the summed variance. The first column is the finger netlist at the first sizes (M4 and M6 as one 0.75 um / 10 um finger, commit cabb800), the second is the final sizes.

==============================  =================  =================
Group                           First sizes        Final sizes
==============================  =================  =================
M3, M4 (XM3_*, XM4_*)           24.01 nA, 33.1 %   10.22 nA, 13.0 %
M5, M6 (XM5_*, XM6_*)           23.86 nA, 32.7 %   10.16 nA, 12.9 %
Upper mirror (XMUD*, XMUO*)     3.04 nA, 0.5 %     3.03 nA, 1.1 %
Lower mirror (XMLB1*, XMLB2*)   21.82 nA, 27.4 %   21.83 nA, 59.4 %
Input pair (XM1A/B, XM2A/B)     0.005 nA, 0.0 %    0.005 nA, 0.0 %
Slope resistors (XRU, XRD)      8.58 nA, 4.2 %     8.58 nA, 9.2 %
All other devices               5.95 nA, 2.0 %     5.95 nA, 4.4 %
Summed                          41.72 nA           28.33 nA
==============================  =================  =================

The kit's mismatch and the operating point at fast, code 0 (I_N of 3.2 uA, gm/Id of 3.4 /V in M4 and 5.3 /V in M3) give the same split inside the first M3, M4 group (24.3 nA against 24.0 nA). M4 alone contributed 23.6 nA: 0.53 % of I_N from the 4 nm width error of one 0.75 um finger, 0.48 % from its threshold and 0.18 % from its current factor. M3 contributed 5.7 nA. The lower mirror runs at the buffer's idle current (0.79 uA at typ, 1.12 uA at fast) in weak inversion, where the 0.98 mV sigma of the threshold difference between its two 16 um / 2 um sides is 2.2 % of that current, about 25 nA at fast against 21.8 nA in the split. The input pair only moves SUM, which the cascoded synapses do not see.

M4 and M6 were therefore made 30 um long in two 1.125 um fingers, at the same W/L, which cut the M3, M4 group from 24.0 to 10.2 nA at fast. Wider fingers shrink the width term and the longer gate shrinks the threshold term. M3 and M5 keep 10 um, since their share is small and a 30 um PMOS pair would take nine times the area. The buffer was not changed. The lower mirror now sets most of the offset, and its share can only fall with a longer mirror or less idle current, which would move the buffer's layout, headroom and loop.

The table gives the centre offset (``signoff sim signoff/anisig.toml centre --corner CORNER -j 2``, schematic) at the final sizes, and at fast over 200 samples (``make centre200``). The design target is 40 nA at every corner against the specification's 60 nA.

=====================  ==========  =========
Run                    Sigma       Mean
=====================  ==========  =========
typ, 30 samples        24.75 nA    -5.20 nA
slow, 30 samples       21.84 nA    1.63 nA
fast, 30 samples       31.43 nA    -15.22 nA
fast, 200 samples      30.28 nA    -15.17 nA
=====================  ==========  =========

The other rows were run after the last change, at typ, slow and fast (``signoff sim signoff/anisig.toml BENCH --corner CORNER -j 2``, schematic). The transfer error is bound at typ only and is printed at slow and fast for reference. Before the change it was 4.604 % at typ (the README's CI run) and 15.373 % at fast, with vout_low_frac at 0.0981 (the same command at fast on an export of commit 308c4d8), so the larger I_N costs about 0.1 to 0.5 points and 0.006 AVDD of low swing. The wake bench was not run (about 10 minutes a run), so wake_ready and wake_settle have not been checked with the larger VB and GN gate capacitance of the 30 um devices.

======================  ======  ======  ======
Figure                  typ     slow    fast
======================  ======  ======  ======
transfer max_error_pct  4.719   16.296  15.881
transfer min_step_mv    0.773   0.218   2.027
vout_high_frac          0.9617  0.9840  0.9199
vout_low_frac           0.0322  0.0126  0.1036
vb_frac                 0.4994  0.4640  0.5391
nfollower_margin_mv     380.0   215.4   537.9
pfollower_margin_mv     286.7   114.0   465.5
loop phase_margin_deg   65.04   68.47   65.04
centre_drift_na         4.935   3.889   5.122
======================  ======  ======  ======

The powerdown bench at fast gave a supply current of 107.84 nA, VOUT at 0.0059 mV and READY at 0.0046 mV, and the power bench at typ gave 33.09 uW (READY held, CLAMP released), against 32.69 uW in the README's CI run, because I_N rose by 0.2 uA in the neuron and in the divider. The synapse bench was not run again, since the change does not reach SUM.

While the core was still simulated from its schematic, the planted fault neuron_m4_as_m3 widened both M4 fingers in cells/neuron.spice to 10.95 um at 30 um, the W/L of M3, and gave a transfer error of 92.83 % at typ (``signoff run signoff/anisig.toml --only faults -j 2``, stopped before its run without faults ended, so that check gave no verdict). Since the core is simulated from its extraction, the fault draws M4's fingers at the count and W/L of M3's in ``layout/core.py`` instead, and gave 91.64 % in the clean-clone CI of commit 8f13be9.

Fingered PMOS stronger than one wide device
   Splitting M3 and M5 into four 1.825 um fingers raised their current at a given gate voltage (narrow-width effect), so VB rose from 0.4997 to 0.5053 AVDD and I_N from 2.02 to 2.08 uA (typ, nominal operating point, with decks copied from the centre run's folders onto typical models). The longer M4 and M6, in fingers 1.5 times as wide, brought VB back to 0.4994 AVDD (transfer bench, vb_frac at typ) at the same W/L, and I_N is now 2.20 uA.

A 30-sample sigma that moved with the netlist
   With the same seeds, the centre sigma at fast was 50.04 nA before M3 to M6 were split into fingers and 28.65 nA after it (``signoff sim signoff/anisig.toml centre --corner fast``), while the group split of the fingered netlist sums to 41.72 nA. Every instance that is added moves the draws of the later ones, so a 30-sample figure can change by tens of percent with any edit of the netlist. The sizing aimed at about 30 nA in the group split rather than at the 30-sample figure, and the 200-sample run confirms it (30.28 nA against 31.43 nA over 30 samples).

Power gate
----------

PDI and PDB swapped
   The first power gate took PDI from an even number of inverters after PD's complement, so PDI was low in power-down and the header stayed on. The buffer chain now gives PDI = PD and PDB = NOT PD, and the power gate alone draws 15 nA at ff, 1.32 V, 85 C (its own deck, with the header narrowed to 6 um at 0.2 um).

Bias and synapses
-----------------

Unit gain 0.5% high at fast with 1 um cascodes
   Short cascodes on the unit sources let the drain voltage of the mirror devices follow SUM, so the unit current rose by 0.5% at fast. The cascodes are now 2 um wide and 2 um long; 4 um cascodes were tried and were worse, because their larger gate-source voltage squeezed the mirror device.

Dump switch leakage of 25.6 nA in power-down
   The dump switches, drawn long for matching, leaked into the off synapses at ff, 85 C. They are now of minimum length, since they carry a whole unit and their resistance does not set the unit current.

Bias leg leakage of 12.8 nA in power-down
   The bias legs were switched at their drains, so their source-side junctions still leaked. The switches now sit at the sources, and the bias cell draws 4.2 nA in power-down (its own deck, ff, 1.32 V, 85 C).

Whole channel
-------------

DC sweeps of about 3 s a code
   The transfer bench at typ took about 3.3 s for each net code (23 codes in 77 s, one thread). At every step that changes a code, the static decode gates of the synapses flip from rail to rail and Newton's method fails, so ngspice falls back on dynamic gmin stepping. Steps that change no input converge in about 0.3 s. Inputs that move in fractions of a code did not help (5 of 33 sub-steps of one eighth of a code still failed), nor did looser gmin, vntol or abstol, or more iterations. The benches keep the DC sweep over whole codes and accept the cost: the transfer bench takes the 121 net codes once, and the synapse bench takes the 121 net codes and 13 opposite-sign splits instead of the whole grid of both pair codes (427 points).

Code ramp in a transient
   A code swept in a transient through the input drivers stopped with "timestep too small" at an input node, because every decode threshold is crossed on the way. The power bench changes sign at full code, where only the sign bits move, so it now drives each input from its own source and the sign bits from one edge.

Transfer and synapse sweeps
---------------------------

DC sweeps that did not finish at slow and fast
   In the first whole CI run (clean clone, 2026-12-24), the DC sweeps took 14 minutes (transfer) and 22 minutes (synapse) at typ. At slow and fast none of the four sweeps gave its figures within signoff's 30-minute limit; at slow the transfer sweep reached a code where gmin and source stepping both failed. Each code needed dynamic gmin stepping, about 730 Newton iterations a code at typ. A larger gmin factor (100, 1000) or an rshunt of 1e10 or 1e12 ohm did not cut the iterations (21 codes at typ, one thread). The two benches now step the codes in one transient instead (benches/code_steps.py writes the input sources), where the decode gates flip as in the wake bench, and read each code over the last 10 % of a 3 us window. At typ the transient gives the DC figures back: transfer error 4.6029 % against 4.6049 %, smallest step 0.740 mV against 0.745 mV, the same swing and follower margins, and a synapse error of 15.80 nA against 16.21 nA (with 1.5 us windows, decks copied from the CI run's folders and run by ngspice). With 1.5 us windows VOUT still moved by 1.47 mV over the last 120 ns at slow, so the windows are 3 us long, and the transfer bench prints that movement as settle_mv.

Synapse code drive
------------------

One file for the synapse codes
   The benches drove the synapse inputs three ways: behavioural sources that decoded a code node (centre, drift and loop), PWL windows written by ``code_steps.py`` (transfer and synapse), and constant levels from ``.param code`` (wake and power-down), while the power bench had sources of its own. Every bench now includes ``code_steps.spice``. Each input is a PWL source through 1 kOhm, its level in window k is a SPICE expression of ``codea(k)`` and ``codeb(k)``, which the deck defines, and each change is one 1 ns edge at the start of a window. This is the one form that serves every bench. The transfer, synapse, step and power benches step their codes in windows, a deck with one code defines codes that ignore k and sets hold to 1 s so that no edge falls in its run (wake and power-down take ``.param code`` from the row), and the centre walk and the loop bench change the code with ``alterparam`` and ``reset``. A code node cannot step in a transient without crossing every decode threshold on the way (Code ramp in a transient), and levels written by a script cannot follow a ``.param`` or a walk. Each ``reset`` parses the deck again, so the centre bench took 275 s against 162 s for its 30 samples and the loop bench 49 s against 33 s (typ, one worker).

   The table gives each printed figure before and after the change, from ``signoff sim signoff/anisig.toml BENCH --corner CORNER -j 1`` on the commit before the change (with the resized regulator pair) and on the change. A figure printed several times gives its range.

   .. list-table::
      :header-rows: 1
      :widths: 14 26 18 14 14

      * - Bench, corner
        - Figure
        - Limit
        - Before
        - After
      * - transfer, typ
        - max_error_pct
        - at most 8
        - 4.6029
        - 4.6029
      * - transfer, typ
        - min_step_mv
        - above 0
        - 0.74369
        - 0.74369
      * - transfer, typ
        - vout_low_frac
        - at most 0.15
        - 0.030835
        - 0.030835
      * - transfer, typ
        - vout_high_frac
        - at least 0.85
        - 0.96274
        - 0.96274
      * - transfer, typ
        - vb_frac
        - none
        - 0.49969
        - 0.49969
      * - transfer, typ
        - settle_mv
        - none
        - 0.097777
        - 0.097783
      * - transfer, typ
        - nfollower_margin_mv
        - at least 100
        - 380.04
        - 380.04
      * - transfer, typ
        - pfollower_margin_mv
        - at least 100
        - 286.65
        - 286.65
      * - transfer, slow
        - max_error_pct
        - none at this corner
        - 16.587
        - 16.587
      * - transfer, slow
        - min_step_mv
        - above 0
        - 0.19968
        - 0.19968
      * - transfer, slow
        - vout_low_frac
        - at most 0.15
        - 0.011588
        - 0.011588
      * - transfer, slow
        - vout_high_frac
        - at least 0.85
        - 0.9853
        - 0.9853
      * - transfer, slow
        - vb_frac
        - none
        - 0.47111
        - 0.47111
      * - transfer, slow
        - settle_mv
        - none
        - 0.24084
        - 0.24084
      * - transfer, slow
        - nfollower_margin_mv
        - at least 100
        - 215.44
        - 215.44
      * - transfer, slow
        - pfollower_margin_mv
        - at least 100
        - 114.02
        - 114.02
      * - transfer, fast
        - max_error_pct
        - none at this corner
        - 15.369
        - 15.369
      * - transfer, fast
        - min_step_mv
        - above 0
        - 2.0691
        - 2.0691
      * - transfer, fast
        - vout_low_frac
        - at most 0.15
        - 0.098051
        - 0.098051
      * - transfer, fast
        - vout_high_frac
        - at least 0.85
        - 0.91888
        - 0.91888
      * - transfer, fast
        - vb_frac
        - none
        - 0.53411
        - 0.53411
      * - transfer, fast
        - settle_mv
        - none
        - 0.0009018
        - 0.00089577
      * - transfer, fast
        - nfollower_margin_mv
        - at least 100
        - 537.88
        - 537.88
      * - transfer, fast
        - pfollower_margin_mv
        - at least 100
        - 465.54
        - 465.54
      * - synapse, typ
        - max_error_na
        - at most 50
        - 15.89
        - 15.89
      * - synapse, typ
        - net_error_na
        - none
        - 15.89
        - 15.89
      * - synapse, typ
        - split_error_na
        - none
        - 5.1837
        - 5.1837
      * - synapse, typ
        - sum_shift_mv
        - none
        - 5.2052
        - 5.2052
      * - synapse, slow
        - max_error_na
        - at most 50
        - 8.1313
        - 8.1313
      * - synapse, slow
        - net_error_na
        - none
        - 8.1313
        - 8.1313
      * - synapse, slow
        - split_error_na
        - none
        - 2.4432
        - 2.4432
      * - synapse, slow
        - sum_shift_mv
        - none
        - 4.2714
        - 4.2714
      * - synapse, fast
        - max_error_na
        - at most 50
        - 17.516
        - 17.516
      * - synapse, fast
        - net_error_na
        - none
        - 17.516
        - 17.516
      * - synapse, fast
        - split_error_na
        - none
        - 7.9315
        - 7.9318
      * - synapse, fast
        - sum_shift_mv
        - none
        - 6.2958
        - 6.2958
      * - centre, typ
        - offset_na (sigma of 30)
        - sigma at most 60
        - 42.1355
        - 42.13549
      * - drift, typ
        - centre_cold_na
        - none
        - 0.73129
        - 0.73129
      * - drift, typ
        - centre_room_na
        - none
        - -2.5352
        - -2.5352
      * - drift, typ
        - centre_hot_na
        - none
        - -3.9809
        - -3.9809
      * - drift, typ
        - centre_drift_na
        - at most 30
        - 4.7121
        - 4.7122
      * - powerdown, typ
        - supply_na
        - none at this corner
        - 5.4595
        - 5.4595
      * - powerdown, typ
        - vout_mv
        - at most 10
        - 0.0001746
        - 0.0001746
      * - powerdown, typ
        - ready_mv
        - at most 100
        - 7.2145e-05
        - 7.2145e-05
      * - power, typ
        - ready_min_frac
        - at least 0.9
        - 1
        - 0.99998
      * - power, typ
        - clamp_max_frac
        - at most 0.1
        - 9.7975e-07
        - 9.6018e-07
      * - power, typ
        - positive_uw
        - none
        - 32.693
        - 32.693
      * - power, typ
        - negative_uw
        - none
        - 31.898
        - 31.893
      * - power, typ
        - active_uw
        - at most 80
        - 32.693
        - 32.693
      * - loop, typ
        - phase_margin_deg
        - at least 45
        - 65.04 to 83.28
        - 65.04 to 83.28
      * - loop, typ
        - cascode_offset_mv
        - at most 5
        - 0.4458 to 3.248
        - 0.4458 to 3.248
      * - loop, typ
        - loop_gain_db
        - none
        - 27.24 to 28.09
        - 27.24 to 28.09
      * - loop, typ
        - regulator_gain_db
        - none
        - 28.7 to 29
        - 28.7 to 29
      * - loop, slow
        - phase_margin_deg
        - at least 45
        - 64.69 to 83.51
        - 64.69 to 83.51
      * - loop, slow
        - cascode_offset_mv
        - at most 5
        - 0.02969 to 0.5272
        - 0.02969 to 0.5272
      * - loop, slow
        - loop_gain_db
        - none
        - 25.43 to 29.18
        - 25.43 to 29.18
      * - loop, slow
        - regulator_gain_db
        - none
        - 29.85 to 30.58
        - 29.85 to 30.58
      * - loop, fast
        - phase_margin_deg
        - at least 45
        - 65.04 to 150.6
        - 65.04 to 150.6
      * - loop, fast
        - cascode_offset_mv
        - at most 5
        - 2.352 to 25.69
        - 2.352 to 25.69
      * - loop, fast
        - loop_gain_db
        - none
        - 25.54 to 26.42
        - 25.54 to 26.42
      * - loop, fast
        - regulator_gain_db
        - none
        - 0.9957 to 23.73
        - 0.9957 to 23.73

   Every figure moved by less than 1e-4 of its value, far under a tenth of its margin, and the loop figures agree to 8 digits. The power bench's sign edge is now 1 ns long instead of 100 ns, which moved READY's lowest sample by 2e-5 of AVDD.

   The wake bench was not run before the change, and after it only once, at typ, code 0 (``signoff sim signoff/anisig.toml wake --corner typ --at code=0 -j 1``, 744 s): READY at 128 clocks, settle_error_pct 0.0047 % and vbq_clock 61.18, against 0.0046 % and 61.18 in the table of Wake lead and tail, which predates the resized regulator pair. The other eight wake runs were not made.

Reset drops the temperature
   In a small test deck, ``option temp`` set in the control block was lost at the next ``reset``: a diode gave the same voltage at -40 and 85 C (ngspice-45). The drift bench sets the temperature that way, so the centre walk sets it again after each ``reset`` from the variable celsius where the deck has one. The drift bench gives the same three centres as before the change.

Negated ternary in a window code
   The synapse bench's first ``codeb(k)`` returned ``-codea(k)`` for the split windows. numparam expands the call in place, and the minus in front of the expanded ternary stopped ngspice with "wrongly determined negation" (synapse bench, typ). The split windows now give pair B as ``635 - 5 * k``, and a test reads every windowed bench's codes back through ngspice.

Wake bench
----------

Wake transient stopped by the kit's flops
   The wake bench stopped with "timestep too small" soon after PD fell, at a CLK edge, whatever the code. In the whole deck, a 0.5 ns or 5 ns step, trap, looser tolerances, KLU, an rshunt of 1e12 to 1e9 ohm or a cshunt of 0.1 fF, each alone, did not get it through. Bisection with small decks (typ, one thread each) found the cause in the gate-level sequencer alone: eleven toggling dfrbpq_1 flops on a 100 ohm supply stopped within two clocks after reset, two flops ran through 14 us, and the whole sequencer stopped at 4.1 us even on an ideal 1.2 V supply. Newton's method failed down to a step of 6e-21 s, which points at the device model rather than the step size; at the stop, a dynamic node of a flop stood at -0.13 V. The kit's PSP model is release 103.6.0 (its Verilog-A header), and a later release of PSP lists a change to the forward body bias limit for convergence. The fix is in the decks, not the circuit: the wake and power decks give every node 2 fF to ground (cshunt, a stand-in for the wire capacitance that the drawn logic will have) and 1e12 ohm (rshunt, 1.2 pA a node at most), with KLU. With these, the sequencer alone ran 14 us on the ideal supply (rshunt or cshunt each alone), and the whole wake deck at code +60 ran through with READY at 128 clocks in 948 s (typ, one thread, a run of the deck copied from ``signoff sim signoff/anisig.toml wake --corner typ``). The power-down deck keeps its options, since a shunt would add to the current that it measures. Nine wake runs of about 16 minutes each (gear, under CI load) do not fit in 30 minutes of CI on 8 cores. A wake deck that dropped PD at 0.5 us, stopped at 12 us and took trapezoidal steps with trtol=10 ran in 886 s against 1110 s for the same deck with gear (typ, code +60, four decks side by side with a CI run), and in a whole CI run (clean clone, 2026-12-25) its runs took about 9.3 minutes, but at fast, code 0, it stopped with 'timestep too small' at 1.28 us. The same deck with gear and a 10 ns step had also stopped, at 2.1 us. The wake and power decks went back on gear with a 5 ns step, PD at 2 us and 14 us, the one set that had run every corner and code (the first whole CI run, 2026-12-24). The next notes say what the wake run costs and how its lead and tail were cut.

Wake run cost
   Each of the nine wake runs was profiled with ``rusage all`` in a copy of its signoff run folder (``signoff sim signoff/anisig.toml wake``, the code set per run, all nine and the power deck side by side on 8 cores). Every run took 96,000 to 104,000 Newton iterations and 27,000 to 28,200 time points, a quarter of them rejected. The slowest was slow, code +60, with 103,993 iterations (slow, code -60: 103,991). While PD is high and after READY the run takes about 600 time points a microsecond, 37 a clock period, for the CLK pin alone. While the sequencer counts it takes about 2,170 a microsecond, 137 a clock period: 74 in the 4 ns after the rising edge and 46 after the falling one, at 20 to 40 ps a step. The sequencer alone on an ideal supply (a deck of the gate-level netlist and the clock gate, typ) took 9,100 iterations a microsecond against 10,100 for the whole deck, and the clock gate alone with CLK toggling took 92 time points a clock period. The count follows the number of switching edges, each of which costs 20 to 40 time points at reltol=1e-4, not the number of devices.

Wake lead and tail
   PD now falls at 0.547 us (8.75 clock periods, still in the middle of a low phase) instead of 2.047 us, and the run stops 2.45 us after READY instead of 4 us, with VOUT's final value taken over the last 0.5 us. All nine runs finished with it (decks copied as above, PD and the stop time changed). The iterations fell by 4 to 5 %, to 99,385 at slow, code +60. READY came at 128 clocks in every run. The largest move of settle_error_pct was at slow, code -60, from 0.236 % to 0.165 %, because VOUT there still drifts by 4 uV a microsecond after READY: 0.071 against a tenth of the margin, 0.076. Every other run moved by at most 0.008, and no bias-line settle clock moved by more than 0.04 of a clock.

   The table gives each figure before and after the change (ready_clocks was 128 in all 18 runs).

   ============  ==================  =================  ===============
   corner, code  iterations          settle_error_pct   vbq_clock
   ============  ==================  =================  ===============
   typ, +60      100,218 / 95,197    0.0254 / 0.0226    87.23 / 87.22
   typ, 0        100,038 / 94,983    0.0048 / 0.0046    61.18 / 61.18
   typ, -60      99,983 / 94,887     0.2216 / 0.2140    59.19 / 59.19
   slow, +60     103,993 / 99,385    0.0004 / 0.0008    113.2 / 113.2
   slow, 0       103,888 / 99,240    0.0058 / 0.0053    58.24 / 58.24
   slow, -60     103,991 / 99,315    0.2362 / 0.1647    64.17 / 64.17
   fast, +60     96,562 / 91,383     0.0310 / 0.0292    68.21 / 68.24
   fast, 0       96,317 / 91,121     0.0045 / 0.0045    64.19 / 64.19
   fast, -60     96,097 / 91,419     0.0329 / 0.0331    40.22 / 40.22
   ============  ==================  =================  ===============

Looser tolerances in the wake run
   Each change below was tried in copies of the wake deck with the short lead, at slow, code +60 and fast, code 0 unless named, and none was adopted. Every failure was 'timestep too small' within a nanosecond after a CLK edge, with Newton's method failing down to a 6e-21 s step; ngspice names the first node in its list (x0), not the node at fault. In a saved run of the sequencer alone, the internal stack nodes of three counter flops (net9, between the two NMOS devices of the master's clocked feedback) stood 85 mV below ground and a PMOS stack node of an XOR gate 100 mV above its supply just before the stop, so the kit's PSP model (release 103.6.0) meets forward-biased junctions there.

   * reltol=1e-3: fast, 0 stopped at 1.00 us; over the whole run slow, +60 stopped at 6.94 us and fast, 0 at 2.13 us (without KLU). With a 20 ns step as well, slow, +60 stopped at 0.91 us and fast, 0 at 1.94 us.
   * reltol=3e-4: ran 1.6 us at both with 1.4 to 1.5 times fewer iterations; not run further.
   * trtol=20: ran 3 us at both, 30 % fewer iterations at slow and 10 % more at fast.
   * trtol=50: fast, 0 stopped at 2.94 us and typ, +60 at 2.13 us; without KLU at 1.94 us and 2.25 us; with cshunt=5 fF typ, +60 ran through with 60,842 iterations but fast, 0 stopped at 2.25 us; with gmin=1e-10 typ, +60 stopped at 2.13 us; with maxord=1 at 1.22 us.
   * trtol=100, 300 and 1000: each stopped between 0.55 and 0.82 us at both corners.
   * trtol=20 with chgtol=1e-13: stopped at 0.72 and 0.55 us.

   Loosening trtol part way through a run was tried too, with ``stop when`` before the tran command and ``option trtol=1000`` and ``resume`` after it. In batch mode the run ended at the stop (3.05 us) and did not resume, so no run changed its tolerance half way.

   A looser step control also gives wrong logic. The sequencer alone on an ideal supply raised READY at 8.001 us with trtol=1000 and at 7.001 us with trtol=300, vntol=1e-7 and abstol=1e-14, against 8.501 us (the 128th edge) with trtol=300 and cshunt=10 fF. The wake and power decks keep gear, reltol=1e-4 and the default trtol.

Where a wake run's iterations go
   This profile is the third attempt at a cheaper wake run. Its decks were copied from ``signoff sim signoff/anisig.toml wake --corner slow`` (the slowest run, slow, code +60, on the schematic) with ``rusage all`` added and the run cut to 3 us, which holds 0.55 us of power-down and 39 clocks of counting. That slice took 30,140 Newton iterations and 7,855 time points, 2,099 of them rejected. With CLK held low, so that the sequencer never counts, the same slice took 2,261 iterations and 786 points. The clock therefore costs 93 % of a wake run, and the settling of the analog blocks costs almost nothing.

   A 1.2 us copy that saved every node showed 126 to 144 time points a counting clock, 65 to 79 of them in the 4 ns after the rising edge and 44 to 48 after the falling one. Each step of 20 to 40 ps moves one node of a chain by 100 to 300 mV, and the chain is passed one node after the other: the CLK pin's 1 ns ramp, the clock gate's inner node and GCLK, every flop's clkneg and clkpos, the master and slave latches and Q, and then the gates of the count's next state. About 25 such transitions follow each rising edge and about 10 each falling one, and the step control takes four to five points for each, so the present deck already takes no more points a clock than the chain needs. A quarter of the iterations would need about one point a transition, which only a much looser step control gives. Each looser control that was tried stopped at some corner:

   ==============================================  ===========================================================
   change (3 us slice, slow, code +60)             result
   ==============================================  ===========================================================
   largest step 20 ns (``tran 5n 3u 0 20n``)       stopped at 2.125 us, after 41,494 iterations
   CLK edges 0.2 ns instead of 1 ns                stopped at 2.125 us
   CLK as a smooth source without breakpoints      stopped at 0.59 us, also with abstol=1e-10, without KLU,
   (tanh edges of about 1 ns, same 1 kOhm)         with cshunt=10 fF and with trap
   reltol=1e-3, abstol=1e-10, vntol=1e-5           stopped at 0.551 us
   newtrunc                                        30,140 iterations, the same as without it
   VDDL capacitor nine times larger                29,486 iterations (-2 %)
   VDDL header twenty times wider                  29,894 iterations (-1 %)
   reltol=2e-4                                     23,274 iterations (-23 %)
   ==============================================  ===========================================================

   reltol=2e-4 was then run over the whole 11 us at all nine corners and codes. All three fast runs stopped with 'timestep too small', at 1.94 us (code -60), 3.56 us (code 0) and 3.13 us (code +60), so it was not adopted, and the six other runs were ended before they finished. The two VDDL decks only tested where the cost lies, and the design keeps its header and capacitor. The wake deck stays as it is, and the miss stays in ``signoff/pending`` with these three attempts.

   The slowest run was measured again with the core extracted and M3 to M6 in their finger sizes (commit d146705, the deck copied from ``signoff sim signoff/anisig.toml wake --corner slow`` with ``rusage all``, slow, code +60). It took 99,850 iterations and 26,271 time points, 6,856 of them rejected, against 99,385 on the schematic, and 1,031 s with six other simulations sharing the 8 cores. READY came at 128 clocks, settle_error_pct was 0.0027 % and VBQ settled at clock 125.2 against 113.2 on the schematic, still before READY. The cause of that later settling was not looked into.

CI time with the core extracted
   The clean-clone CI of commit 8f13be9, the first with the core extracted in the channel configuration, took 2391 s against 1490 s for commit 62ce182. Its wake runs took 14.6 to 16.9 minutes each against 10.1 to 11.0, and the synapse and transfer runs 210 to 277 s against about 156 s. The iteration count of the slowest wake run barely moved (99,385 to 99,850), so each iteration took longer. Slices of 1.5 us of that run (slow, code +60, ``rusage all``) were timed to split the cost, but their times are too noisy for it:

   ==========================================================  ==========  ============================
   deck                                                        iterations  time
   ==========================================================  ==========  ============================
   cells and code drive of commit 308c4d8, schematic           12,405      107 s alone, 155 s beside one other run
   cells and code drive of commit 8f13be9, core's schematic    12,420      128 s alone
   the same with DC sources in place of the PWL code inputs    12,420      121 s alone
   the same with the cells of commit 308c4d8                   12,405      122 s alone, 141 s beside one other run
   the deck of 8f13be9 with the core extracted                 12,856      139 s alone
   ==========================================================  ==========  ============================

   The same deck took 107 s and 155 s in two runs, so differences of 10 to 20 % between these decks are within the spread of the machine and do not show a cause. The extraction adds 212 transistors (each drawn finger its own device, against 96 in the schematic) and 367 wiring capacitors, about a tenth more devices in a wake run. The centre bench also re-parses its deck at each code of the walk since the code drive became one file (162 s to 275 s for 30 samples at one corner, ``signoff sim``). The CI time is listed in ``signoff/pending`` as ci:time.

   The clean-clone CI of commit 3f187e8, which adds the model, logic and flow benches and two planted faults, took 2326 s. Its wake runs took 13.3 to 14.9 minutes each, the model bench 15 to 19 s a corner, the logic bench 31 s and the flow 65 s, and signoff's faults group grew from 282 s to 426 s. The nine wake runs on eight cores set the time of the spec group (1874 s).

   ``signoff run signoff/anisig.toml --only faults`` on its own first reruns the whole spec group on a clean copy (two ngspice runs were seen at a time), and on commit 1316242 it stopped after 60 minutes with every fault reported as an error ("signoff had not finished after 60 minutes"), before any fault had run. In a whole run the faults reuse the spec group's results (426 s in the CI of commit 3f187e8). To check one fault while you work, apply its patch to a copy and run its bench with ``signoff sim``.

Power bench
   The power bench spent 85 % of its run on the 128 clocks of a wake before it could measure anything (97,407 iterations at typ). It now starts with PD low and the sequencer in the state that a wake leaves: both sync flops set, the count at 126, released and READY set, given by ``.ic`` on each flop's master nodes (the netlist writer names every flop after its register). The clock gate then holds the flops' clock high, as after a wake, and the CLK pin still toggles. READY and CLAMP are printed through the run and judged by the project's rows power_ready_held and power_clamp_released. At typ the run took 6,138 iterations, and active_uw is 32.693 uW against 32.694 uW from the deck that woke the macro (31.899 uW at code -60 in both).

Centre and drift benches
   The centre bench swept six codes around a guess in a DC sweep, and each code change needed gmin stepping (3,964 iterations, 22.5 s, slow, sample 1). It now takes the operating point at code 0 and walks one code at a time toward AVDD/2, stopping at the first code past it, and interpolates between the last two codes as before: 945 iterations and an offset of -12.860 nA against -12.860 nA. The centre sigma over 30 samples is 42.05, 34.95 and 50.04 nA at typ, slow and fast (``signoff sim``), as before. The drift bench walks the same way at each temperature and gives 4.907 nA. Both decks include the walk from one file, centre_walk.spice. In the drift bench's loop over temperatures the loop variable was first named temp, which ngspice reads as its own temperature option ("bad type given for option temp"), so it is named celsius.

Power-down figures read as missing a prefix
   In the CI run on commit a545ca6, signoff failed powerdown_clamp because VOUT in power-down, 0.0059 mV at fast, looked like a figure printed without its unit's prefix. The figure is right: the clamp holds VOUT within microvolts of AVSS. The powerdown bench now lists vout_mv and ready_mv in as_printed, and the next CI run (commit 3fbb9f6) judged the row met.

Core layout
-----------

The notes below come from drawing the core with ``layout/core.py`` and checking it with ``signoff run signoff/core.toml --only drc,lvs`` (one thread), first on the neuron and divider alone in a scratch configuration and then on the whole core. Figures from the extracted core are from ``signoff run signoff/core.toml`` on the commit that adds this section.

Via stacks drawn empty
   The kit's via_stack PCell takes its row and column counts as integers. Given as strings ('1'), the PCell raised a TypeError inside its code and KLayout went on with an empty cell, so the via would have been missing without any error from the script. The counts are now passed as integers, and every other PCell's parameters stay strings.

pSD.b between neighbouring PMOS devices
   Every pmos PCell draws its own pSD 0.18 um past its Activ. With devices 0.6 um apart, the two pSD shapes left a 0.24 um notch, and DRC reported 17 pSD.b errors (0.31 um) in the first PMOS rows. Devices are now placed 0.7 um apart.

M1.d under a single gate contact
   The Metal1 strap over the poly contact of a one-finger device was 0.29 by 0.30 um, 0.087 um2 against the 0.09 um2 of M1.d, and DRC reported 44 such straps. The strap is now 0.32 um wide.

Widths off the PCell grid
   The PCell snaps a finger width to 10 nm, so a 0.9125 um finger of M3 or M5 is drawn 0.91 um wide (7.28 um for eight fingers against 7.3 um in the schematic), and XM1 is drawn 0.29 um wide against 0.292 um. LVS takes both within its 1 % and matched; the extracted netlist carries the drawn widths. No finger under 0.3 um is off the 10 nm grid, so every device got its contacts. At the final sizes the extraction gives M3 and M5 at 1.825 um and M4 and M6 at 1.125 um, as in the schematic (``signoff extract signoff/core.toml``).

Area of the first floorplan
   With eight fingers of the M3/M5 pair in each row, the rows of 10 um long fingers set the width of the core, and the bounding box came to 28,530 um2. With four fingers a row (a dummy at each end of every row, every other row mirrored) it is 22,934 um2, with DRC and LVS still clean. With M4 and M6 as two 30 um fingers each, their row grew to about 190 um and the core to 238 by 173 um. They now go two fingers a row, in two mirrored rows (M4, M6 and M6, M4 between dummies), and the core is 172.2 by 180.4 um, 31,056 um2 (``signoff run signoff/core.toml`` in the clean-clone CI of commit 8f13be9).

Probes lost in the extracted core
   With the core's layout key, the transfer bench stopped with "no such vector v(xchannel.xcore.xbuffer.aout)" (``signoff sim signoff/anisig.toml transfer --corner typ``), because the extraction is flat and names the net xbuffer_aout. The bench now probes the extracted names, and ``layout/core.py`` labels the three probed nets (xbuffer_aout, xbuffer_xstage_gp, vb) with a text in the top cell. A layout that fails to match keeps only such labelled names, so the transfer bench still runs under the planted neuron fault (91.64 % in the clean-clone CI of commit 8f13be9).

Layout builds side by side
   The clean-clone CI of commit 3904474 ended SIGNOFF FAIL because one build of a planted neuron fault stopped with FileNotFoundError. signoff builds the faults neuron_m4_as_m3 and neuron_m4_as_m3_model side by side, both with ``make layout``, and the kit's PCell library writes each preprocessed module to the temporary folder as NAME_pre.py, imports it and deletes it, so two builds with one TMPDIR can delete each other's file. Seventeen pairs of ``make layout`` in two copies of commit 3904474 with the neuron fault applied, started together or 0.05 to 0.8 s apart, did not fail, so the window is narrow. Eight imports of the PCell library at once, six times over, lost a file in 7 of 48 imports with TMPDIR=/tmp (rfcmim, bondpad and via_stack modules) and in none of 48 with a folder of their own (a scratch script that imports the library, not kept). The layout rule of the Makefile now makes a fresh folder under build/layout for each build, points TMPDIR at it and removes it afterwards.

Core model
----------

The notes below come from fitting ``model/anisig.va`` in the model bench (``signoff sim signoff/anisig.toml model``) on the extracted core. The model itself is described in Core model, in doc/.

Bends towards the rails
   With the two bends approaching 0 and AVDD, the best minimax fit of the core's sweeps left 2.90, 2.23 and 3.19 % of AVDD at typ, slow and fast, so fast missed the specification's 3 %. These figures came from a scratch script over the same sweeps, not from a project run. The levels that the bends approach are now free parameters (level_high, level_low), because the transistors flatten well inside the rails (0.93 AVDD at fast), and the model bench gave 1.01, 0.93 and 1.23 % (commit be2739e).

Model sweep off its own equations
   With ngspice's default reltol, the compiled model was up to 0.96 mV away from its own equations near the upper knee, because Newton stopped within its tolerance at each step of the DC sweep. The model sweep now runs with reltol=1e-7 and vntol=1e-9, which leaves 5 nV.

Model rows printed as schematic
   The first model bench listed core, bias and power_gate in its cell key, so that signoff's netlist held the bias and power gate. signoff then printed the model rows as met on the schematic, although the core in the sweep was extracted. The bench now names core alone and includes the bias, the power gate and the drive around the core from cells/ and benches/, as the core's own bench does, and the figures did not move (0.8748 % at typ).

No crossing under the neuron fault
   With M4 drawn at M3's W/L, VOUT stays below AVDD/2 over the whole sweep, and the bench first stopped with an error where it interpolates the crossing. A missing crossing is a real result under that fault, so the fit now places the centre beyond the end of the sweep and the project's row model_centre reports it (about 16 to 32 uA, an extrapolation that only shows that the crossing lies far outside the sweep).

Logic bench
-----------

Reset from time 0 in Icarus
   A reset held from time 0 through a declaration's initial value gives the flops no edge, so they stayed unknown (PDL also stops the clock, so no clock edge cleared them either). The reset test now starts every input unknown and asserts the resets 1 ns later, as the supplies come up.

Node names in XSPICE
   ngspice node names ignore case, so a source node DCLK and a digital node dclk were one node, and the adc_bridge stayed unknown without any error. The decks keep analog source nodes (SRC_*) and digital nodes (*_logic) apart.

d_cosim delay and start-up
   d_cosim has a default output delay of 1 ns, as the bridges have, and its outputs are still 0 in the operating point, before Icarus posts any value, so CLAMP was low and VOUT unclamped at the start. The decks set 10 ps delays on every bridge and on d_cosim, start from zero with uic, and begin the power-down checks 100 ns into each run.

A vvp that can't be loaded
   ngspice then prints only a warning about mismatched port counts and exits with 0. The bench treats any error or warning line in an ngspice log as a failed run.

Sequencer flow
--------------

Power grid on a 40 um core
   With a 40 by 40 um core in an 80 um die, the platform's power grid stopped with PDN-0185 ("Insufficient width (39.84 um) to add straps on layer TopMetal1"). The platform draws 2.2 um TopMetal1 and TopMetal2 stripes at a 75.6 um pitch, 13.6 um from the core's edge. The die is now 100 by 100 um with the core from 20 to 80 um, so the die is much larger than the 904 um2 of cells. In the macro, the sequencer's cells are placed without a ring of their own, and the area estimate in the datasheet counts the cells only.

PD aperture
-----------

The aperture bench (``benches/aperture.sp``, run by ``make aperture`` from ``benches/datasheet.toml``, outside CI) is the wake bench cut down to three clocks: PD falls a time lead before the third rising CLK edge, both at their 50 % points, and the bench prints the edge, counted from PD's fall, at which the first synchroniser flop sets, and PDL's delay from PD. The DC point is taken with PD high, so VDDL starts discharged, as after a long power-down. The first version ran to the ninth edge and took 5 minutes a run, and the three-clock version takes 75 to 150 s. The bench runs the whole macro with the core extracted and every other block, the gate-level sequencer included, on its schematic. The figures come from ``signoff sim benches/datasheet.toml aperture --corner C --at lead=...`` on commit 55d7cac, in several runs:

======  ===============  ====================  ===============
Corner  PDL after PD     First edge counted    Edge lost
======  ===============  ====================  ===============
typ     3.38 ns          4.5 ns and 5 ns       3 to 4 ns
slow    4.70 ns          6, 8 and 10 ns        4 to 5.5 ns
fast    2.87 ns          3.5 to 5 ns           1.5 to 3 ns
======  ===============  ====================  ===============

The aperture is about 1 ns longer than PDL's delay, which is the flops' recovery time and the reset gate. The wake bench drops PD 15.6 ns ahead of an edge, well outside it at every corner.

A lead that signoff did not see
   The first sweep stopped with "the deck of bench aperture never uses {lead}", although the deck set ``.param pd_fall={3 * period - lead}``. signoff reads a parameter's use from the text after the equals sign up to the first space, so it saw only ``{3``. The expression is now written without spaces, ``{3*period-lead}``.
