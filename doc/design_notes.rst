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
   At fast the cascode gate GC falls as the code rises, because the cascodes carry little current at 1.1 V of drain-source voltage. At +60 GC has to reach about 20 mV to hold OUTB at DNB, below where XMGL2 stays saturated, so the regulator's loop gain is 1.0 dB and OUTB sits 25.7 mV above DNB (``signoff sim signoff/anisig.toml loop --corner fast``). No size of the pair or the load reaches the 5 mV of the project's row cascode_tracking: a 4u/4u load gave 21.9 mV, an 8u/2u load 17.8 mV and a 2u/2u pair 33.3 mV. The mirror carries about 0.27 uA there, so the error is part of what the transfer bench measures at fast, where its rows are met. The minimum current in each half of the class-AB stage mended it (Class-AB stage's idle half): 2.09 mV at fast.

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

   The larger loads meet the row at ss_hot_low and none comes near 5 mV at ff_hot_low, where GC has to fall below the saturation of XMGL2, as at the fast corner. The phase margins stayed above 66 degrees in every case. None of the three was adopted, because none removes the miss at the fast corner or at ff_hot_low. The minimum current in each half of the class-AB stage later gave 1.32 and 2.14 mV at these two crossings (Class-AB stage's idle half).

Nested continue in the loop deck
   In ngspice's control language, ``continue`` in an inner ``foreach`` went on with the next pass of the outer loop and skipped the rest of the inner one (ngspice-45). The loop deck therefore walks one flat list of runs, each naming its break and its code.

Class-AB stage's idle half
--------------------------

The notes below come from the buffer's output stage after each half of its class-AB stage was given a minimum current. Figures of the project's benches come from ``signoff sim CONFIG BENCH --corner C -j 1``, one bench at one corner, on the commit that each note names (9c1e813 is the design before this work, 2199cbe adds the minimum current, 886b01e adds the sink's source switches, and 7a8f44d changes only the power bench). The loop bench runs on the schematic blocks, every other bench on the extracted core. Figures called scratch come from decks that were not committed: a wake probe (the extracted core with the bias and power gate schematics, PD falling at 0.5 us with the reference and an ideal 6 uA at SUM following it in 100 ns, the clamp released at 4.5 us, run to 30 us, READY taken at 8.5 us and the final value as the mean over 29 to 30 us), an operating point of the core with the bias and power gate, and the same operating point over 30 mismatch samples that prints the current of each mirror line.

Idle half after power-down
   The wake probe on 9c1e813 showed the cause of both wake tails. At slow, code +60, the lower half carries only the PMOS followers' idle current, and DN, DNB and GC climbed from their power-down level on it alone: at 8.5 us GC was 75.8 mV against a final 346.1 mV, DN 141.2 mV against 215.4 mV and DNB 140.8 mV against 181.6 mV, and they came within 0.1 % of final only at 11.0 to 11.4 us. VBQ, which gates XMLC1 and the regulator's load, followed them and came within 0.1 % at 8.12 us. At ff, -40 C, 1.08 V with bcs passives, code -60, the upper half is the idle one, and DP came down from AVDD on the NMOS follower's idle current: 913.6 mV at 8.5 us against a final 851.2 mV, within 0.1 % only at 15.4 us, so VOUT was 32.03 mV at READY against a final 32.57 mV (1.66 %). At fast, code +60, the scratch operating point put DN at 55 mV and DNB at 54 mV with 0.23 uA in the lower mirror's diode line, GC had to sit at 47 mV, below the saturation of XMGL2, and OUTB stayed 25.7 mV above DNB (``signoff sim signoff/anisig.toml loop --corner fast``: cascode_offset_mv 25.67).

Minimum current in each half
   An ideal current of equal size drawn from DP and fed into DN (scratch operating point, fast, code +60, schematic) gave OUTB - DNB of 25.7, 21.2, 17.8, 13.1, 6.58 and 3.46 mV at 0, 50, 100, 200, 500 nA and 1 uA, so the lower mirror needs several hundred nanoamperes of its own. The two currents cancel at VOUT only as well as they match. A plain NMOS copy of VBQ on DP would not match a PMOS copy of VBA into DN: a 1u/2u NMOS copy carried 19 % more current at 0.8 V of drain voltage than at its diode's 0.26 V (scratch output characteristics, fast), while a 2u/2u PMOS copy moved by about 2 %. Both minimum currents therefore come from two matched VBA copies, XMFR and XMFS. XMFS feeds DN directly. XMFR feeds a cascoded NMOS mirror (XMFC and XMFD on the diode side, XMFKC and XMFK on the output side) whose output sinks the same current from DP at the Vds of its diode, so the VBA line's own error is common to both halves and cancels at VOUT. A short switch at the source of each VBA copy and under each leg of the sink mirror, and a pull of the sink mirror's cascode gates to AVSS, turn the branch off in power-down.

   ======  ==================  ==============================================================
   Device  Size                Reason
   ======  ==================  ==============================================================
   XMFR    4u/6u               about 0.65 uA at the VBA gate, enough for the regulator at code +60, fast
   XMFS    4u/6u               matched to XMFR, the lower half's minimum
   XMFC    4u/2u               cascode diode, wide so XMFR keeps 0.43 V of Vsd at slow
   XMFD    8u/16u, 2 fingers   W/L of the VBQ reference, 128 um2 for about 1 % against XMFK
   XMFKC   4u/2u               as XMFC, holds XMFK at the Vds of XMFD
   XMFK    8u/16u, 2 fingers   as XMFD, the upper half's minimum
   XMFRS   2u/0.13u            switch of XMFR, off in power-down
   XMFSS   2u/0.13u            switch of XMFS, as XMFRS
   XMFDS   2u/0.13u            switch under XMFD, matches XMFKS
   XMFKS   2u/0.13u            switch under XMFK, cuts the sink's leakage from DP in power-down
   XMPDF   1u/0.13u            pulls the sink mirror's cascode gates to AVSS in power-down
   XMLB1x  8u/4u, 2 fingers    same W/L as before at four times the area (was 4u/2u)
   XMLB2x  8u/4u, 2 fingers    matches the diode side line for line (was 4u/2u)
   XMLC2x  8u/3u, 2 fingers    narrow, so GC clears XMGL2's saturation at code +60, fast (was 16u/2u)
   XMGL1   2u/4u               W/L of the VBQ reference, four times the area (was 1u/2u)
   XMGL2   2u/4u               as XMGL1
   ======  ==================  ==============================================================

   The scratch operating point (886b01e's schematic, code 0) gives 0.65 uA in XMFS and XMFK at slow and at fast, and the two differ by -6.4 nA at slow and 1.8 nA at fast. XMFR keeps 0.43 V and XMFS 0.75 V of Vsd at slow, code -60, and XMFKC has 0.32 V of Vds with 0.34 V of Vgs at slow, code +60, where DP is lowest (0.626 V). The sink's Vds sits about 20 mV above its diode's at fast (208 against 189 mV). The drawn core places XMFD and XMFK as four 4u/16u fingers in common centroid (XMFD, XMFK, XMFK, XMFD) between two dummies, with XMFC, XMFKC and the switches beside them, and XMFR and XMFS side by side between two dummies.

Centre sigma from the lower mirror
   The first minimum current of about 0.97 uA (XMFR and XMFS at 4u/4u, the other devices as drawn before) met cascode_tracking at fast with 3.54 mV and at ss_hot_low and ff_hot_low with 1.33 and 3.51 mV, and the wake probe settled every node by 5.2 us (schematic), but the centre sigma at fast rose from 32.40 to 56.80 nA (``signoff sim signoff/anisig.toml centre --corner fast --samples 30 --schematic``). The scratch mismatch run showed why: the lower mirror's own gain error (XMLB2 against XMLB1 in weak inversion, 32 um2 a line) had a sigma of 52.7 nA at the 2.08 uA that the lower mirror carries at code 0 with the minimum current, against 31.0 nA at about 1.1 uA without it, while the two minimum currents differed by only 11.5 nA. The centre sigma follows the lower mirror's current at code 0, so every attempt below acted on that term or on the minimum current. Each was run on the schematic of the working tree over 9c1e813, with the change named, and none of them was committed except the last.

   ====  ==================================================  ==============  ======================  ==========================
   Step  Change                                              Min. current    cascode_tracking, fast   Centre sigma at fast
   ====  ==================================================  ==============  ======================  ==========================
   1     minimum current, XMFR and XMFS 4u/4u                0.97 uA         3.54 mV                 56.80 nA (centre bench)
   2     XMFR and XMFS 4u/7u                                 0.56 uA         5.92 mV                 44.8 nA (scratch, net)
   3     as 1, battery copies 4 um long (half the idle)      0.97 uA         4.03 mV                 48.92 nA (centre bench)
   4     as 1, XMLB1x and XMLB2x 8u/4u                       0.97 uA         4.85 mV                 36.6 nA (scratch, net)
   5     as 4, XMGL1 and XMGL2 2u/4u                         0.97 uA         4.23 mV                 33.7 nA (scratch, net)
   6     as 5, XMLC2x 8u/2u                                  0.97 uA         1.62 mV                 not run
   7     as 6, XMFR and XMFS 4u/8u                           0.49 uA         3.79 mV                 25.8 nA (scratch, net)
   8     as 6, XMFR and XMFS 4u/6u                           0.65 uA         2.72 mV                 28.4 nA (scratch, net)
   ====  ==================================================  ==============  ======================  ==========================

   The scratch figure is the sigma of the net mirror current at VOUT, code 0, over 30 samples at fast. It read 30.6 nA on 9c1e813, where the centre bench gives 32.40 nA on the schematic, so it stands for the buffer's share of the centre. Step 3 lowered the loop margins (59.2 degrees at fast, 58.5 at typ and 60.5 at ss_hot_low against 65.0, 65.0 and 66.5) and was dropped. In step 4 the longer XMLB lines have a lower threshold, which lowered DN and DNB at fast and cost cascode margin. Step 5 brought the regulator's offset sigma from 2.92 to 2.04 mV, which matters because XMLB sits at about 90 mV of Vds at fast, where its current follows Vds strongly. Step 6 makes XMLC2 need more gate voltage, so GC sits higher at code +60, fast (131 mV at step 8 against 114 mV at step 5, scratch operating point). The loop bench gave the cascode figures (``signoff sim signoff/anisig.toml loop --corner fast``). At the crossings (``signoff sim benches/crossings.toml loop``) steps 1, 3, 6, 7 and 8 gave 3.51, 3.93, 1.61, 3.92 and 2.77 mV at ff_hot_low, and steps 1 and 3 gave 1.33 and 1.36 mV at ss_hot_low.

Regulator margin with narrower output cascodes
   With XMLC2x at 8u/2u (step 8 above) the regulator's margin at slow, code +60, fell to 58.98 degrees (64.69 on 9c1e813), because the smaller gate load at GC moved the regulator's crossover at that code from 6.9 MHz to about 17 MHz. 12u/2u gave 64.98 degrees but 4.58 mV at fast, and 8u/3u gave 64.62 degrees (crossover 12.9 MHz) and 2.09 mV (loop bench at slow and fast on copies of the working tree). 8u/3u is drawn, and GC then sits at 141 mV at code +60, fast.

Sink leakage in power-down
   On 2199cbe the powerdown bench gave 115.25 nA at fast against 105.59 nA on 9c1e813. A scratch power-down transient (fast, schematic) put 9.04 nA through XMFKC and XMFK: in power-down DP sits at AVDD, the long XMFK has a low threshold, and with its gate at 0 V it still conducts at 49 mV of Vds. A 2u/0.13u switch under each leg of the sink mirror (XMFKS, and XMFDS to keep the legs matched) brought that path to 0.96 nA. The other added devices carry 0.10 nA (XMFR, XMFS, each through its off switch) and 0.36 nA (XMPDF).

Power bench's starting state
   On 886b01e the power bench printed READY low and CLAMP high through the whole run (power_ready_held -1.5e-6, power_clamp_released 1.0002 of AVDD, 52.51 uW), while 2199cbe had given 36.337 uW with READY held. The bench sets only the master latch of each flop, and the clock gate holds the flops' clock high only while READYL is high. In 886b01e's operating point the READY flop's slave settled low, so the clock ran and the sequencer left the state that a wake leaves. A scratch copy of the bench showed READYL at 0 V at the first time point with its master at AVDD. The bench now sets READYL too (7a8f44d), which gives 36.337 uW with READY held on 7a8f44d and 33.245 uW on 9c1e813, as the bench of 9c1e813 gave there.

Rows before and after
   Each figure below is one run of ``signoff sim signoff/anisig.toml BENCH --corner C -j 1`` (``benches/crossings.toml`` for the two crossings), before on 9c1e813 and after on 886b01e. The loop rows give the lowest margin and the largest OUTB - DNB of the bench's runs. transfer_error binds at typ only, and its slow and fast figures are listed for comparison. active_power was taken with the power bench of 7a8f44d on both designs (Power bench's starting state), and the power bench of 9c1e813 gives the same 33.245 uW on 9c1e813.

   ===================  ============  ============  ============
   Row                  Corner        9c1e813       886b01e
   ===================  ============  ============  ============
   loop_stability       typ           65.04 deg     65.03 deg
   loop_stability       slow          64.69 deg     64.62 deg
   loop_stability       fast          65.04 deg     65.01 deg
   loop_stability       ss_hot_low    66.51 deg     66.46 deg
   loop_stability       ff_hot_low    67.38 deg     67.34 deg
   cascode_tracking     typ           3.25 mV       1.18 mV
   cascode_tracking     slow          0.53 mV       1.38 mV
   cascode_tracking     fast          25.67 mV      2.09 mV
   cascode_tracking     ss_hot_low    6.60 mV       1.32 mV
   cascode_tracking     ff_hot_low    28.85 mV      2.14 mV
   transfer_error       typ           4.387 %       4.546 %
   transfer_error       slow          14.56 %       14.13 %
   transfer_error       fast          16.68 %       16.85 %
   monotonic            typ           0.820 mV      0.803 mV
   monotonic            slow          0.233 mV      0.266 mV
   monotonic            fast          2.161 mV      2.107 mV
   swing_high           typ           0.9602        0.9581
   swing_high           slow          0.9833        0.9806
   swing_high           fast          0.9158        0.9156
   swing_low            typ           0.0336        0.0368
   swing_low            slow          0.0133        0.0168
   swing_low            fast          0.1100        0.1136
   follower_margin_n    typ           380.0 mV      379.8 mV
   follower_margin_n    slow          215.4 mV      215.2 mV
   follower_margin_n    fast          537.9 mV      537.6 mV
   follower_margin_p    typ           286.7 mV      286.8 mV
   follower_margin_p    slow          114.0 mV      114.3 mV
   follower_margin_p    fast          465.5 mV      465.7 mV
   step_overshoot       typ           0.0100 %      0.0043 %
   step_overshoot       slow          0.149 %       0.084 %
   step_overshoot       fast          0.0080 %      0.0007 %
   active_power         typ           33.245 uW     36.337 uW
   powerdown_current    fast          105.59 nA     107.16 nA
   centre_sigma         fast          30.31 nA      29.62 nA
   model_agreement      typ           0.875 %       0.866 %
   model_centre         typ           -3.27 nA      -9.41 nA
   ===================  ============  ============  ============

   The core's own configuration (``signoff sim signoff/core.toml core --corner C -j 1``) gives swing_low 0.0369, 0.0168 and 0.1136 and swing_high 0.9580, 0.9806 and 0.9159 at typ, slow and fast on 7a8f44d, against 0.1100 and 0.9161 at fast on 9c1e813.

   The wake probe on 886b01e (extracted core) shows every probed node within 0.1 % of final well before READY. At slow, code +60, DN, DNB, GC, VBQ and DP come within 0.1 % by 5.77 us (5.27 us after PD falls), and VOUT at 8.5 us is within 3.3e-7 % of final. At ff, -40 C, 1.08 V with bcs passives, code -60, they do so by 5.03 us, DP by 3.46 us, and VOUT at 8.5 us is within 3.2e-6 % of final (35.41 mV). VBQ comes within 0.1 % at 4.77 and 4.53 us, right after the clamp releases at 4.5 us. The same probe at code +60 and -60 at each of the eight corners of the ss and ff cube (1.08 and 1.32 V, -40 and 85 C, typical passives) put every probed node, VOUT included, within 0.1 % of final by 6.64 us, and VOUT at 8.5 us within 1.7e-5 % of final.

   Both planted layout faults were regenerated against the new ``layout/core.py``; the regenerated patches are identical to the committed ones, because every change lies below their hunks. On a copy of 886b01e, core_m5_finger_as_m3 fails the core's lvs (``signoff run signoff/core.toml --only lvs``), and neuron_m4_as_m3 gives a transfer error of 91.47 % at typ (``signoff sim signoff/anisig.toml transfer --corner typ``). The drawn core is DRC and LVS clean and grows from 31,056 to 35,376 um2 (176.35 by 200.60 um).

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

Transfer over the corners
-------------------------

The notes below come from core DC sweeps on the core's schematic (a scratch copy of the model bench's deck, one ngspice run a point) and from the channel's transfer bench where named. The core's sweep and the channel's transfer bench agree to about 0.03 % at typ.

Knee floor
   Before any change to the slope resistors, the channel's transfer bench was run where the slope alone can't explain the error. At ff, -40 C, 1.32 V with typical passives (slope within 6 % of typ) it gave 9.83 % on the extracted core (``signoff sim benches/crossings.toml transfer --corner ff_cold_high`` on commit 982ee1e). At fast, on a copy whose rhigh pair was lengthened from 100 to 168 um to give the typ R/AVDD, it gave 13.54 % on the core's schematic (``signoff sim signoff/anisig.toml transfer --corner fast --schematic`` on a copy of 982ee1e with the probes renamed to the schematic's nets). The core's DC sweep, with the pair replaced by ideal resistors at the typ R/AVDD, agrees (10.10 % and 13.54 %), and scaling those resistors from 0.8 to 1.2 times only brings fast to 12.72 % and ff_cold_high to 9.36 %. The worst code is -31 at fast, where VOUT/AVDD is 0.183 against 0.043, and -33 at ff_cold_high. A resistor change can't remove this error, so the knees were acted on.

First attempt, follower gate points
   M2's gate was moved below VB and M1's above it by ideal sources in a copy of the neuron (core DC sweep, ideal slope resistors at the typ R/AVDD). Moving M2's gate down by 30, 60, 90, 120, 160 and 200 mV gave 12.65, 11.83, 11.08, 10.42, 9.69 and 9.15 % at fast, and moving M1's gate up changed nothing there. The followers alone can't bring fast under 8 %.

Second attempt, M3 and M4 taken out
   With M3 and M4 removed from the copy (two equal ideal sources cancel, so this is the limit of a perfect current pair), fast gave 7.69 % with the followers at VB and 3.64 % with M2's gate 100 mV down and M1's 50 mV up. Most of the floor is therefore M3 and M4 leaving saturation. Their gates come from the diode pair M5 and M6, whose overdrives add up to AVDD minus both thresholds, so at fast (1.32 V, 85 C, low thresholds) each takes about a third of AVDD and the curve bends near 0.3 and 0.7 of AVDD instead of near the rails.

Third attempt, the divider split by a gap (adopted)
   The divider's two diodes now stand on either side of a matched rppd gap, XRGP and XRGN. The PMOS gates (M3 and M1) take VBP above it and the NMOS gates (M4 and M2) take VBN below it. The gap takes the voltage that would otherwise go into overdrive, and it spreads the follower gates in proportion to the divider current, which is largest where the thresholds are lowest. VB, the tap at 7 of the 12 legs, sits at AVDD/2 at typ. M3 and M4 still copy M5 and M6 exactly at VOUT = VBP and VBN and stay in saturation between them. The divider current falls from 2.2 uA to 0.95 uA at typ (0.55 uA at slow, 1.33 uA at fast). Core DC sweeps on the schematic at TRIM = 011 (gap in ohms, legs of 50.5 um):

   =======  ======  =======  =======
   Gap      typ     slow     fast
   =======  ======  =======  =======
   0        4.57 %  8.84 %   14.54 %
   30 k     3.78 %  9.28 %   11.76 %
   60 k     3.63 %  9.60 %   9.75 %
   100 k    4.14 %  10.14 %  7.77 %
   150 k    4.60 %  10.64 %  5.95 %
   200 k    5.00 %  11.02 %  4.57 %
   300 k    5.56 %  11.55 %  3.45 %
   =======  ======  =======  =======

   Slow then sets the untrimmed code, because the slope follows R/AVDD, about 1.21 times typ there (rppd 9 % high at wcs and -40 C, AVDD 10 % low). Shorter legs trade slow against fast (gap and leg length, TRIM = 011):

   ========  ==========  ======  ======  ======
   Gap       Leg         typ     slow    fast
   ========  ==========  ======  ======  ======
   200 k     40.4 um     2.85 %  6.62 %  7.08 %
   250 k     40.4 um     2.68 %  6.85 %  6.21 %
   250 k     42.4 um     2.58 %  7.86 %  5.51 %
   250 k     44.4 um     2.72 %  8.80 %  4.90 %
   150 k     40.4 um     3.08 %  6.30 %  8.23 %
   ========  ==========  ======  ======  ======

   A gap of 250 kOhm with legs of 40.4 um was taken. On the core's schematic it gives 2.68, 6.83 and 6.62 % at typ, slow and fast at TRIM = 011, and at most 4.45 % at the eight crossings. The best codes give 2.52 % (typ, code 4), 3.47 % (slow, code 1) and 3.70 % (fast, code 7). On the extracted core the trim bench gave 2.67, 6.83 and 6.61 % at TRIM = 011, and 2.51 % (code 4), 3.38 % (code 1) and 3.70 % (code 7) at the best codes, and the channel's transfer bench at those codes gave 2.507, 3.410 and 3.711 % (``make trim_channel`` on commit 2d588f3). The gap was first tapped at its middle, which left VB at 0.4805 AVDD at typ; the tap now sits at 7 of the 12 legs from VBN, and VB is 0.4971 AVDD at typ. VB still follows the diode pair's thresholds, 0.4648 AVDD at slow and 0.5315 at fast, so the architecture's target of VB within 1 % of AVDD/2 is met at typ only. The centre does not follow VB, because M3 and M4 copy the diode pair at any VOUT between VBN and VBP and the slope resistors centre VOUT at AVDD/2 by ratio.

Trim switches and the centre
   With PMOS switches of the same 1 um width as the NMOS ones, the centre moved by 11.2 nA (typ), 10.6 nA (slow) and 10.0 nA (fast) between codes 0 and 3. Three PMOS switches in series at code 0 have about 2.7 times the on-resistance of three NMOS ones, so the Thevenin voltage left AVDD/2 by a few millivolts, and that offset is divided by R, which the trim changes. The PMOS switches are now 3 um wide, and the centre moves by at most 1.1 nA from code to code on the schematic.

Slope trim search
-----------------

The trim bench (``benches/trim.py``) sweeps the core's DC transfer from -6 to +6 uA at each of the eight slope trim codes and picks the code of the smallest transfer error. The figures in the table below come from ``signoff sim signoff/anisig.toml trim --corner C --schematic`` on commit 1fc6630, with the first trim cut: slope legs of 50.5 um and the divider not yet split, so fast was still on the knee floor. On the extracted core of commit 2d588f3 one corner takes about 18 s (``make trim``).

=======  =========  ==========  ============  ==============  =========
Corner   Best code  Best error  Code 3 error  centre_trim_na  Wall time
=======  =========  ==========  ============  ==============  =========
typ      4          4.358 %     4.573 %       7.35            9.6 s
slow     0          3.314 %     8.844 %       6.89            11.5 s
fast     7          13.125 %    14.540 %      6.57            9.6 s
=======  =========  ==========  ============  ==============  =========

The centre slope rose from 0.1985 to 0.3304 /uA over codes 0 to 7 at typ (0.2417 to 0.4034 at slow, 0.1625 to 0.2687 at fast). Every wall time is the whole ``signoff sim`` command, kit loading included.

One run for the eight codes
   The codes are swept in one ngspice run, each after ``alterparam trim=K`` and ``reset``. A copy of the model bench's typ run folder (schematic core) took 8.55 s for the eight sweeps in one run, against 1.47 to 1.76 s for one code in a run of its own (about 13 s for eight). The sweeps of codes 0, 3 and 7 from the single run and from their own runs were identical in every value, so ``reset`` does apply the new code.

A failed sweep in the middle of the run
   When a ``dc`` fails inside the control block, the next ``wrdata`` writes the plot that is still current, which is the previous code's sweep. The bench deletes the old sweep files before the run, fails on any ngspice error line, and also fails unless the centre slope rises strictly with the code, which two equal sweeps cannot give.

Fast and slow on the first cut
   At fast the error fell with every step of the code and was smallest at code 7, with 13.12 %, and at slow code 0 was best (3.31 %) while code 3 gave 8.84 %. The divider's gap (Third attempt above) moved both, and on the extracted core the best codes give 3.70 % at fast and 3.38 % at slow.

Centre over the codes
   On the first cut the centre did not move monotonically with the code. At typ it went from -0.04 nA at code 0 to -7.39 nA at code 3, back to -6.75 nA at code 4 and on to -9.89 nA at code 7. Code 3 (011) shorts the 8-leg segment with its switch, while code 4 (100) shorts the 2- and 4-leg segments with two switches, so the switch resistance differs between them. With the PMOS switches widened (Trim switches and the centre, above) the centre moves by at most 1.14 nA from code 3 (``make trim`` on commit 2d588f3).

``--at trim=K`` in a plain deck
   signoff writes ``.param trim=K`` both before the cells and again after the deck's own ``.param trim=3``, and ngspice keeps the last definition (a short deck that sets trim to 0, then 3, then 0 again, in the same order as signoff's deck, gave a source value of code 0). ``signoff sim signoff/anisig.toml transfer --corner typ --schematic --at trim=0,3 --out /tmp/t13/at -j 2`` on commit 13889e5 with this work's uncommitted trim bench printed max_error_pct 6.464 % at code 0 and 4.556 % at code 3, and VOUT/AVDD at net code 0 of 0.49990 and 0.50176. vb_frac was 0.499353 at both codes, as expected, because VB does not depend on the trim. The two runs took 159 s together.

Transfer bench on the schematic core
   Every schematic run of the transfer bench is voided by signoff, and its rows read "not measured". The bench probes ``xchannel.xcore.xbuffer_aout`` and ``xchannel.xcore.xbuffer_xstage_gp``, which are the extraction's names for nets that the layout labels. In the schematic the same nets are ``xchannel.xcore.xbuffer.aout`` and ``xchannel.xcore.xbuffer.xstage.gp``, so ngspice reports "no such vector". The figures printed before those lines are still in each run's log. The figures above were read from there. ``vb_error_pct`` read 0.129 % at typ, trim=3 (``signoff sim signoff/anisig.toml transfer --corner typ --schematic --at trim=3 --out /tmp/t13/vb -j 1`` with the transfer deck as committed in d09878c, before that commit, 148 s).

Best code in values.csv
   ``spec/values.csv`` of a ``signoff sim`` run holds rows only, not every printed figure. The row trim_code (trim.best_code, 0 to 7) was added so that ``make trim_channel`` can read each corner's code from that file. Under ``--at`` the where column reads ``typ trim=3.0``, and the script takes the corner from its first word.

A missed trim row stops a make prerequisite
   ``signoff sim`` exits 1 when a row is missed, so on the first cut ``make trim`` failed at fast on trim_best. A ``trim_channel`` target that depended on ``trim`` would then never start the channel runs. ``trim_channel`` runs ``make trim`` itself, goes on to the channel runs when every best code is in values.csv, and ends with the trim run's status.

One figure under two rows
   The first ``make trim_channel`` on the extracted core (commit 2d588f3) ran the three transfer benches and then reported each corner as not measured, because ``signoff sim`` lists every row at the corner that it runs, so transfer_error and transfer_error_corners both held the same figure at each corner and the script wanted exactly one. It now takes the figure when the rows agree and fails when they differ, and the three corners read 2.507, 3.410 and 3.711 %.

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

Wake bench in mixed signal
--------------------------

The wake bench (``benches/wake.sp``) runs the sequencer's gate netlist and the top's clock gate in Icarus, inside ngspice through d_cosim, and keeps every other part of the macro on the kit's transistors. ``cells/anisig.spice`` stays the product netlist with the sequencer and clock gate on transistors, so the deck builds its own top around ``cells/channel.spice`` and the two always-on output gates, with its own estimated loads on GCLK and CLAMP.

==============================================================  ===================================================
Part                                                            Simulated as
==============================================================  ===================================================
the drawn channel's extraction (bias, synapses, core, wiring)   the kit's transistors, ``cells/channel.spice``
power gate: PD buffer, VDDL header and capacitor, PDL gate      the kit's transistors, ``cells/channel.spice``
XCLAMPGATE (sg13g2_or2_1), XREADYGATE (sg13g2_nor2b_1) on AVDD  the kit's transistors, with CLAMP's 30 fF wire load
sequencer (``build/sequencer/sequencer.v``, as routed)          Icarus, on the kit's Verilog cell models
clock gate (sg13g2_or3_1)                                       Icarus, on the kit's Verilog cell model
==============================================================  ===================================================

The Icarus top is ``tb/anisig_wake.sv``, with one input vector and one output vector. ``make all`` builds it into ``build/wake/anisig_wake.vvp`` from the routed netlist that ``make sequencer`` writes beside the transistor netlist, so a patch of ``rtl/`` rebuilds both. The deck names the image under ``$ROOT``, which signoff replaces with the project's root. GCLK's 40 fF wire load and the flops' load on VDDL go into Icarus with the logic.

========  ================  ================================================================
Signal    Crosses           Bridge
========  ================  ================================================================
CLK       into Icarus       adc_bridge ``to_logic``, threshold vdd/2, 10 ps
PDI       into Icarus       as CLK, and it drives XCLAMPGATE on transistors
PDL       into Icarus       as CLK
RST_N     into Icarus       as CLK
CLAMPL    out of Icarus     dac_bridge ``from_logic``, 0 to vdd with 1 ns edges, into XCLAMPGATE
READYL    out of Icarus     as CLAMPL, into XREADYGATE
========  ================  ================================================================

READYL also closes the clock gate inside Icarus, and d_cosim has a 10 ps delay. The two bridge models are the logic bench's, now in ``benches/bridges.spice``, which both benches include. Analog nodes keep their names and digital ones end in ``_logic``, because ngspice node names ignore case. CLK meets only the input bridge, and the power gate, the clamp and the output gates still see transistor edges. The stimulus is that of the transistor deck: IREF as 1 uA in parallel with 1 GOhm and 1 pF, rising with PD's fall, CLK at 16 MHz through 1 kOhm with 1 ns edges, PD falling in the middle of a CLK low phase at 0.547 us, RST_N high, the 200 fF cap_cmim on VOUT and 50 fF on READY. The deck keeps the transistor deck's options (gear, reltol=1e-4, cshunt=2 fF, rshunt=1e12 ohm, KLU) and trtol of 7, and takes steps of up to 20 ns between clock edges.

The run stops at 13.5 us, 80 clocks after READY. VOUT's final value is its mean over the last 0.25 us, and the bench prints how far VOUT moved over the last 2 us (vout_final_drift_pct, in % of VOUT at the end). Where that is more than 0.01 %, the final value is not final and the bench prints no settle_error_pct, so wake_settle and wake_settle_margin fail as missing figures. Each bias line's settle clock is still measured against its value at the end of the run, now on a 5 ns grid interpolated from the run, and bias_settle_clock is the latest of the seven. newton_iterations is ngspice's ``rusage totiter``, read from the run's log by ``benches/newton_iterations.py`` (the bench's post), since ngspice prints it as "Total iterations = N", which is not a figure line.

The transistor deck is kept as ``benches/wake_transistors.sp`` with the same stop time and figures, both decks read their figures with one file, ``benches/wake_measures.spice``, and the mixed deck places its own top under the product's instance name XANISIG so that both read the same nodes. It takes the always-on output gates from the subcircuit always_on of ``cells/anisig.spice``, which the control bench also instantiates, so a change of those gates reaches every bench. The transistor deck is in ``benches/wake_transistors.toml`` outside ``signoff/`` so that CI does not run it. ``make wake_transistors`` runs it at typ, slow and fast and codes +60, 0 and -60 into ``build/wake_transistors`` (``WAKE_CODES`` and ``WAKE_JOBS`` change the codes and the parallel runs). It keeps the 5 ns step limit.

XSPICE lowers trtol
   The first mixed deck took 9,428 Newton iterations and 2,977 time points for the first 3 us at slow, code +60, and 31,697 iterations for the whole run to 14 us. ngspice prints "Reducing trtol to 1 for xspice 'A' devices": a deck that holds any XSPICE device runs with trtol=1 instead of the default 7 that the transistor deck uses. ``set xtrtol=7`` in the control block keeps the default. The same slice then took 5,753 iterations and 1,904 time points, and the whole run 21,270, with every figure within 0.03 of a clock or the fifth digit of the other run (settle_error_pct 0.030039 % in both, vbq_clock 126.18 against 126.20).

Where a mixed run's time points go
   A 1.5 us slice at slow, code +60 took 34 time points a clock period while the sequencer counted and 37 in power-down. Each 1 ns CLK ramp takes 4 points, and after each ramp's end the step starts again from 37 ps and doubles to the 5 ns limit in 8 more. Each flat half period takes about 5 points at 5 ns. No time point was added at the bridges' events. With the 5 ns limit the mixed run took about 1,400 to 1,500 iterations a microsecond from start to end, READY's tail included, so the CLK pin's edges set its cost, against about 10,100 a microsecond on transistors while the sequencer counts (Wake run cost).

Node capacitance in the mixed deck
   The transistor deck gives every node 2 fF (cshunt), which stands in for the wire capacitance of the drawn logic and got the kit's flops through their clock edges (Wake transient stopped by the kit's flops). Slices of 3 us at typ, code -60, then the dearest run (22,257 iterations to 14 us), were cut from the deck with the 5 ns step limit:

   =========================================  ==========  ===========  ========
   deck                                       iterations  time points  rejected
   =========================================  ==========  ===========  ========
   as run (cshunt 2 fF, rshunt 1e12 ohm)      5,967       1,884        131
   largest step 20 ns (``tran 5n 3u 0 20n``)  5,514       1,707        139
   method=trap                                5,524       1,833        122
   no cshunt, no rshunt                       5,211       1,647        29
   rshunt only                                5,165       1,654        30
   =========================================  ==========  ===========  ========

   Without cshunt the nine whole runs took 17,629 to 19,013 iterations (commit b637fd5), but the bias lines settled up to 2 clocks earlier than on transistors. At slow, code +60 VREFS settled at clock 80.24 against 82.16 on transistors, more than a tenth of its margin to the 100 clocks of bias_settled (1.78), and VBNC, VBPC and VBA moved by one clock. With cshunt every line agreed within 0.06 of a clock. The mixed deck therefore keeps every option of the transistor deck, and cshunt's cost is taken back by the step limit below. Which nodes rejected the extra points was not looked into.

Step limit and the bias settle clocks
   With cshunt and the 5 ns limit the nine whole runs took 19,814 to 21,497 iterations (commit ed7a296, 21,497 at typ, code -60). A 20 ns limit (``tran 5n 13.5u 0 20n``) lets the flat half periods take fewer points, and a whole run at slow, code +60 then took 18,276 iterations against 20,598, with ready_clocks, settle_error_pct and the drift unchanged. Its bias settle clocks came out wrong, though (28.15 for five lines that settle at clocks 35 to 75), because the bench read each line only at the run's own time points inside the 6 ns before each rising CLK edge, and with 20 ns steps many periods have none there. Both decks now interpolate the bias lines on a 5 ns grid (``linearize``), which puts exactly one sample 2.5 or 5 ns before each rising edge, and the mixed deck takes the 20 ns limit. The run at slow, code +60 then gave every bias settle clock within 0.04 of the 5 ns run. Over the nine runs (commit 15ed84f against ed7a296) the grid and the step limit moved two lines by one clock (VREFS at typ, code 0, from 84.19 to 85.16, and VBN at fast, code +60, from 64.18 to 63.16), every other line by at most 0.05 of a clock and settle_error_pct by at most 7e-5 %. Trapezoidal steps were also tried in a whole run at slow, code +60 (20,330 iterations, figures unchanged) and not adopted.

Stop time and the drift check
   The bench's wake points (VOUT every 50 ns, six digits) of the nine mixed runs to 14 us (cshunt and the 5 ns limit, the deck before commit b637fd5) give the drift over the 2 us before each candidate stop, in % of VOUT at the stop:

   =============  =======  =======  =======  =======  =======  =======
   corner, code   11 us    12 us    12.5 us  13 us    13.5 us  14 us
   =============  =======  =======  =======  =======  =======  =======
   typ, +60       0.0000   0.0000   0.0000   0.0000   0.0000   0.0000
   typ, 0         0.0007   0.0005   0.0003   0.0003   0.0003   0.0002
   typ, -60       0.2042   0.1012   0.0699   0.0481   0.0327   0.0226
   slow, +60      0.0282   0.0320   0.0424   0.0028   0.0019   0.0009
   slow, 0        0.0080   0.0009   0.0006   0.0004   0.0002   0.0002
   slow, -60      0.0413   0.0442   0.0463   0.0499   0.0549   0.0613
   fast, +60      0.0000   0.0000   0.0000   0.0000   0.0000   0.0000
   fast, 0        0.0003   0.0002   0.0002   0.0002   0.0000   0.0000
   fast, -60      0.0021   0.0007   0.0000   0.0000   0.0000   0.0000
   =============  =======  =======  =======  =======  =======  =======

   At slow, code +60, VOUT is flat from READY to 9.8 us, rises by 0.15 mV to 10.4 us, falls by 0.45 mV at 10.55 us and settles by 11.2 us at 1.06197 V, in both decks. The design review's probe at this corner found the idle lower half of the class-AB stage still recovering from the clamp's release until about 12 us, which is the likely cause. No node was probed here. That step sets the stop time: the 2 us window has to start after 11.2 us, so the run stops at 13.5 us, 80 clocks after READY. At code -60 VOUT still moves, as the design review found for today's buffer. At typ it decays with a time constant of about 1.4 us (0.023 % at 14 us), and at slow its drift still grows toward the end. Both runs print no settle figure, and the bench does not work around them.

VOUT at READY on transistors
   At slow, code +60 the transistor deck reads VOUT at READY 0.26 mV lower than the mixed deck (1.062028 V against 1.062283 V), and settle_error_pct is 0.0060 % against 0.0300 %. At typ, code +60 it is 0.38 mV lower (0.0333 % against 0.0016 %). The transistor deck's VOUT moves by tens of microvolts at each counting clock (1.06226 to 1.06234 V from 8.1 to 8.4 us at slow, code +60) and is read at READY's crossing, in the middle of the 128th edge's switching on VDDL. The mixed deck has no switching logic on VDDL and reads a quiet VOUT. The difference, 0.024 and 0.032 % of final, is within a tenth of the margin of wake_settle (0.099 and 0.097) and of wake_settle_margin (0.049 and 0.047), and within a tenth of 1 % of final.

VBQ at the edge of its band at typ, code -60
   On transistors, vbq_clock at typ, code -60 read 64.16 against 55.19 in the mixed deck, more than a tenth of its margin (3.6), while bias_settle_clock agreed (82.18 against 82.19). Probes of the first 5 us of both decks, saving VBQ, CLAMP, VDDL, SUM and VOUT, agree within 6 uV on VBQ at the sampled clocks from 48 to 70. In the mixed run VBQ lies 290 to 301 uV from its final value at clocks 62 to 64, against a band of 328 uV (0.1 % of 0.328 V), so a few tens of microvolts at one sample move this line's settle clock by nine clocks. The difference is a property of the measure and not of the two decks.

Stop time with the minimum current of each half
   With each half of the class-AB stage carrying a minimum current, VOUT no longer steps at slow, code +60, nor drifts at code -60. From the wake points of the nine runs and the cube's eight (VOUT every 50 ns, commit 2f48de0, stop at 13.5 us), the drift over the 2 us before a stop at 10.5, 11, 11.5 and 12 us is at most 0.0141, 0.0045, 0.0017 and 0.0006 %, each time at slow, code 0, where VOUT settles last. The decks now stop at 11.5 us, 48 clocks after READY. In a copy with only that change, the nine mixed runs gave the same ready_clocks, settle_error_pct and bias settle clocks as the runs to 13.5 us, with 15,662 to 19,336 Newton iterations against 18,139 to 21,676 (slowest at slow, code 0).

VREFS settles last at slow, code 0
   bias_settled reads 99.16 clocks at slow, code 0 (limit 100), and the line is VREFS, on both decks and with or without the minimum current. A run that wrote VREFS, SUM and VOUT (slow, code 0, mixed, the decks of commit ab10912) shows why. VREFS is within 0.2 mV of final by clock 52, but after the clamp releases at clock 64 it moves with SUM, up to 8.5 mV above final at clock 76, and then decays with VOUT's own settling (about 6 clocks a time constant here, R near 1 MOhm at slow and code 0). The input pair's gate capacitance couples the loop's error at SUM into VREFS, whose divider has a Thevenin resistance of about 0.75 MOhm. A divider of half the resistance (20 units of 75 kOhm, one run) gave 91.16 clocks, so the divider's own time constant is a small part of it. VREFS reports the loop's settling after the clamp's release rather than a bias line that starts late, and VOUT is then within 0.019 % of final at READY. The divider was left as it is.

Mixed and transistor wake runs side by side
   The nine transistor runs come from ``make wake_transistors WAKE_JOBS=5`` on commit ab10912, and the nine mixed runs from the copy described under Stop time with the minimum current of each half (the same circuit and deck as ab10912). ready_clocks was 128 in all eighteen, and bias_settle_clock (the latest line) was the same to the printed digits in every pair.

   ============  =======================  ======================  =========================  =======================
   corner, code  settle_error_pct, mixed  settle_error_pct, tr.   largest line difference    iterations, mixed / tr.
   ============  =======================  ======================  =========================  =======================
   typ, +60      0.0015                   0.0306                  none                       16,614 / 96,302
   typ, 0        0.0063                   0.0134                  VBNC 58.2 / 56.2           17,141 / 96,743
   typ, -60      0.0663                   0.1552                  VBNC 60.2 / 58.2           16,850 / 96,412
   slow, +60     0.0009                   0.0232                  VBNC 78.2 / 77.2           19,253 / 100,957
   slow, 0       0.0188                   0.0238                  VBNC 57.2 / 55.2           19,336 / 100,874
   slow, -60     0.1230                   0.1834                  VBNC 74.2 / 81.2           19,178 / 101,022
   fast, +60     0.0026                   0.0510                  VBQ 69.2 / 68.2            15,662 / 92,287
   fast, 0       0.0062                   0.0167                  VBNC 63.2 / 59.2           15,810 / 92,278
   fast, -60     0.0225                   0.0518                  VBNC 62.2 / 59.2           15,730 / 92,418
   ============  =======================  ======================  =========================  =======================

   VOUT at READY agrees within a tenth of 1 % of final at every corner and code (at most 0.089 %, typ, code -60). Against a tenth of each row's own margin it does not everywhere: the difference exceeds a tenth of the margin of wake_settle_margin (0.5 %) at typ, -60 (0.089 against 0.035), slow, -60 (0.060 against 0.032) and fast, +60 (0.048 against 0.045), and that of wake_settle (1 %) at typ, -60 (0.089 against 0.084). Of the bias lines, VBNC at slow, code -60 settles 7 clocks earlier in the mixed run (74.2 against 81.2, a tenth of its margin is 1.9), and every other line is within a tenth of its margin. The mixed run reads the lower figure in every case. The likely cause, not confirmed by a probe, is what the mixed deck leaves out: the sequencer's switching current on VDDL, which the synapse decode shares. VDDL droops by 0.16 to 0.29 V for about a nanosecond at the counting edges (Control bench, VDDL droop at count edges), the decode outputs that drive the steering switches follow it, and their edges reach SUM and the synapses' cascode line VBNC. The transistor deck also reads VOUT during the 128th edge's switching. The miss is listed in ``signoff/pending`` as wake:mixed_agreement.

Icarus and the kit's cell models
   iverilog prints "sorry: ifnone with an edge-sensitive path is not supported" for 68 lines of the kit's specify blocks, which hold zero delays only. The Makefile writes these messages to ``build/wake/iverilog.log`` and prints them only when iverilog fails. d_cosim maps each port of the Icarus top with its most significant bit first, so ``pins[3]`` is CLK, the first node of the input vector. ``tb/anisig_wake_tb.sv`` checks on the gate netlist in Icarus alone that CLAMPL falls at the 64th and READYL rises at the 128th edge (``tests/test_wake_logic.py``).

Runs of the mixed and the transistor deck
   Each slice below is the run folder's deck cut to 3 us with ``rusage all`` and run by ngspice with signoff's start-up file, at slow, code +60:

   ===========================================================  ==========  ===========  ========  ========
   deck                                                         iterations  time points  rejected  analysis
   ===========================================================  ==========  ===========  ========  ========
   mixed, commit 15ed84f (from ``build/mixed_grid``)            5,440       1,634        145       28 s
   transistors, commit b637fd5 (from ``build/tr_b637``)         30,661      7,839        2,098     302 s
   ===========================================================  ==========  ===========  ========  ========

   The transistor deck's simulation is the same at 15ed84f, which changed only how it reads the bias lines after the run. The whole mixed run comes from ``signoff sim signoff/anisig.toml wake --corner typ,slow,fast -j 2 --out build/mixed_grid`` on commit 15ed84f, with two workers instead of three because a transistor run took the third of this work's three ngspice runs. Each run took 84 to 89 s on 8 cores shared with other work (6 to 8 ngspice runs at a time), against 14 to 19 minutes for the transistor runs made here, so the bench's cap is 10 minutes. ready_clocks was 128 in every run.

   =============  ==========  ================  ==============  =================  =======================
   corner, code   iterations  settle_error_pct  drift (%)       bias_settle_clock  latest line
   =============  ==========  ================  ==============  =================  =======================
   typ, +60       18,513      0.0016            0.0000          94.20              VBQ
   typ, 0         18,923      0.0071            0.0003          85.16              VREFS
   typ, -60       19,004      none              0.0328          82.20              VBPC
   slow, +60      18,276      0.0300            0.0011          126.20             VBQ
   slow, 0        17,729      0.0292            0.0002          99.16              VREFS
   slow, -60      18,404      none              0.0547          83.16              VBPC, VREFS
   fast, +60      18,220      0.0028            0.0000          73.16              VREFS
   fast, 0        18,212      0.0069            0.0001          78.20              VREFS
   fast, -60      18,199      0.0285            0.0001          68.20              VREFS
   =============  ==========  ================  ==============  =================  =======================

   The dearest run, typ, code -60, took 19,004 iterations, under the 20,000 aimed at. bias_settled is missed at slow, code +60 (VBQ at clock 126.20), and at codes -60 of typ and slow VOUT still moves, so wake_settle and wake_settle_margin get no figure there.

   The side by side at slow, code +60 comes from ``signoff sim benches/wake_transistors.toml wake_transistors --corner slow --at code=60 -j 1 --out build/tr_grid`` on commit 15ed84f (103,571 iterations, 832 s) against the mixed run above:

   ====================  ===========  ===========
   figure                transistors  mixed
   ====================  ===========  ===========
   ready_clocks          128          128
   vout_ready            1.062028 V   1.062283 V
   vout_final            1.061964 V   1.061964 V
   settle_error_pct      0.0060       0.0300
   vout_final_drift_pct  0.0011       0.0011
   vbn_clock             59.16        59.16
   vbnc_clock            75.16        75.16
   vbp_clock             54.20        54.20
   vbpc_clock            56.20        56.20
   vba_clock             35.16        35.16
   vbq_clock             126.20       126.20
   vrefs_clock           82.20        82.20
   ====================  ===========  ===========

   Every bias settle clock agrees to its printed digits, and the settle error differs by 0.024 % of final, read on the transistor deck's switching at READY (VOUT at READY on transistors). The transistor deck was also run at typ, codes +60 and -60 (``signoff sim benches/wake_transistors.toml wake_transistors --corner typ --at code=60,-60 -j 2 --out build/tr_typ``, commit b637fd5, which read the bias lines at the run's own points, 99,524 and 99,632 iterations). Against the mixed deck of commit ed7a296, which reads them the same way, every bias settle clock agreed within 0.03 of a clock at code +60. At code -60 VBNC read 58.18 against 60.19 and VBQ 64.16 against 55.19 (VBQ at the edge of its band at typ, code -60), bias_settle_clock 82.18 against 82.19, and the drift 0.033 % in both. The nine transistor runs on the final circuit were not made here; ``make wake_transistors`` makes them.

Control bench
-------------

The control bench (``benches/control.sp``) runs the wake-up logic on the kit's transistors without the analog channel. It holds the power gate (PD buffer, VDDL header, MIM capacitor and PDL gate, from ``cells/power_gate.spice``), the sequencer's gate netlist (``build/sequencer/sequencer.spice``, written by ``make sequencer``), and the clock gate and the two always-on output gates as ``cells/anisig.spice`` places them. VDDL comes from the real header. The wake bench is moving to mixed signal, so this bench is where the logic is still seen on transistors at every corner.

Each node carries its load from the macro:

============  ===============================================================
Net           Load
============  ===============================================================
GCLK          40 fF, the wire load of ``cells/anisig.spice``
CLAMP         30 fF, the wire load of ``cells/anisig.spice``, and an NMOS of the neuron clamp's size (2 um / 0.2 um) with drain, source and bulk at AVSS
PDI, PDB      100 fF each, the wire loads of ``cells/channel.spice``, and a gate load
VDDL          100 fF, the wire load of ``cells/channel.spice``
READY         50 fF, as in the wake bench
============  ===============================================================

The gate load on PDI and PDB is one NMOS and one PMOS each, 1 um long, whose gate areas are the summed gate areas of the power-down devices in bias, buffer, neuron and divider: 2.6 um2 NMOS and 13.6 um2 PMOS on PDI, 1.3 um2 NMOS and 3.4 um2 PMOS on PDB. The stand-ins keep their channels on the rail that each kind switches against. The synapse decode on VDDL is left out. It would add the charge of the steering switch gates to VDDL's ramp, so PDL would fall a little later in the macro, and it would add decoupling while the sequencer counts, so the droop in this bench is the larger one.

AVDD is fed from {vdd}. CLK runs at 16 MHz through 1 kOhm with 1 ns edges from the start of the run. PD is high through the DC point, so VDDL starts discharged, and it falls through 1 kOhm at 171.875 ns, in the middle of the third CLK low phase. RST_N is held high through 1 kOhm. The run stops at 8.25 us, about two clocks after READY. The deck uses the wake deck's options (gear, reltol=1e-4, cshunt=2 fF, rshunt=1e12 ohm, KLU), because the kit's flops stop ngspice without them (Wake transient stopped by the kit's flops). Every measure that a later line uses starts from -1 and is checked, and the run ends with an error if one failed.

==================  ============================================================================
Figure              Meaning
==================  ============================================================================
ready_clocks        rising CLK edge, counted from PD's fall as the wake bench counts, at which READY rises
clamp_clock         rising CLK edge, counted the same way, at which CLAMP falls for the last time
clamp_glitch_ns     time that CLAMP spends below AVDD/2 after PD's fall and before its release
vddl_min_v          VDDL's lowest level from PDL's fall to READY
vddl_release_v      VDDL at PDL's fall
vddl_count_min_v    VDDL's lowest level from the first counted edge to READY
==================  ============================================================================

The project's rows control_ready (exactly 128) and control_clamp (exactly 64, the RELEASE of ``rtl/sequencer.sv``) judge the first two at every corner.

The table gives the figures from ``signoff sim signoff/anisig.toml control --corner typ,slow,fast -j 2`` on commit 046fca9. The run times are the wall times of each corner's ngspice run, with the machine shared by other simulations (load average about 6 on 8 cores). The iterations and the second run times come from copies of the same decks with ``rusage`` added, run by ngspice in the same way. The typ copy is of the first version of the deck, which differs only in its measures.

==================  ==========  ==========  ==========
Figure              typ         slow        fast
==================  ==========  ==========  ==========
ready_clocks        128         128         128
clamp_clock         64          64          64
clamp_glitch_ns     1.897       2.894       1.315
vddl_min_v          0.7471 V    0.7305 V    0.8664 V
vddl_release_v      0.7471 V    0.7305 V    0.8664 V
vddl_count_min_v    0.9779 V    0.9174 V    1.0332 V
run time, signoff   406 s       438 s       348 s
run time, copy      376 s       298 s       316 s
Newton iterations   91,011      94,482      87,763
==================  ==========  ==========  ==========

Control bench on the routed netlist at fast
   With the routed sequencer (six rows), the control bench at fast stopped with 'timestep too small' at 0.75 us, a CLK edge, after "singular matrix" warnings at the inner gate node of a PMOS in one of the routed netlist's XOR cells (clean-clone CI of commit 3d92f70); typ and slow ran through. Copies of that run's deck were run with one change each: cshunt 3 fF stopped at 2.0 us, a largest step of 2 ns at 1.25 us, maxord=2 and gmin=1e-11 at 0.75 us, the routed netlist of the seven-row outline at 2.16 us, and the sequencer's own extraction in place of its netlist (a configuration that lists its layout) at 4.25 us. With cshunt 5 fF the run went through at fast, typ and slow, with READY at 128 and CLAMP at 64 at each, so the deck now gives every node 5 fF. The larger shunt loads VDDL's ramp: vddl_min_v fell from 0.777 to 0.730 V at typ and from 0.794 to 0.767 V at slow, and vddl_count_min_v from 0.965 to 0.946 V and from 0.908 to 0.894 V; no row reads them. A run took about 13 minutes at each corner beside five other simulations, so the bench's time-out is 60 minutes.

Planted READY fault on the gate netlist
   The fault sequencer_ready_at_127_control applies ``tests/faults/sequencer_ready_at_127.patch`` and rebuilds the gate netlist with ``make -B sequencer``. With ``-B`` the netlist is rebuilt whatever file times signoff's copy carries. The patch was applied to an export of commit 046fca9, ``make -B sequencer`` wrote a netlist of 40 cells against 37, and ``signoff sim signoff/anisig.toml control --corner typ`` in that copy gave ready_clocks = 127, so control_ready was missed, while clamp_clock stayed at 64 (354 s). The whole faults check of signoff was not run.

Run time over 5 minutes
   The runs took 298 to 438 s against the 5 minutes that the design aims at, and the same deck moved by up to 140 s (slow, 438 s and 298 s) with the load that other simulations put on the machine. Five of the six timed runs took longer than 5 minutes. A typ run takes 91,011 Newton iterations over 23,866 time points (6,295 rejected), and 92 % of the time is device evaluation (matrix load 345 s of 374 s). The lead before PD's fall (2.75 clocks) and the tail after READY (0.12 us) are already short, and the clock gate holds GCLK high in both, so the flops do not switch there. The 128 counting clocks set the cost, about 700 iterations each. Three changes were tried on a 1.2 us slice of the typ deck (PD's fall and 16 counting clocks, 12,495 iterations):

   * a largest step of 15 ns (``tran 5n 1.2u 0 15n``) gave 12,370 iterations, 1 % fewer;
   * itl4=30 gave 12,495 iterations, the same, so the rejected steps are not Newton failures;
   * cshunt=1 fF stopped with 'timestep too small' at 0.344 us.

   None was adopted. A cheaper run needs a looser truncation error, which the wake bench's notes show stopping at fast or miscounting the clocks (Looser tolerances in the wake run), and this bench exists to count clocks. In the clean-clone CI of commit eeafa86, where the control runs shared the machine only with CI's own runs, they took 268 to 272 s, under the 5 minutes, so the run time is not listed as a miss. The planted fault sequencer_ready_at_127_control reruns the bench at its three corners one after another in signoff's faults group, which took 14.5 minutes of that CI's 28.

A lowest VDDL that reads PDL's trip level
   PDL falls on VDDL's ramp, 2.3 to 3.4 ns after PD, while VDDL is still at 0.62 AVDD (typ), 0.68 AVDD (slow) and 0.66 AVDD (fast). VDDL then reaches AVDD about 6 ns after PD's fall, well before the first counted edge 15.6 ns after PD's fall. The lowest level from PDL's fall to READY is therefore the level at which PDL trips, not a droop of the counting logic. The bench prints both parts. The first deck took vddl_min_v with a min measure from PDL's fall, which starts at the first time point after it and read 0.7597 V against 0.7471 V interpolated at PDL's fall (typ), so the level at PDL's fall is now taken with a find measure and the lower of the two is printed. ``cells/power_gate.spice`` said that the PDL gate trips above about 0.7 AVDD, while at typ and fast it trips at 0.62 and 0.66 AVDD, and its comment now gives 0.6 to 0.7 AVDD.

VDDL droop at count edges
   While the sequencer counts, each rising edge draws VDDL down for about 1 ns, by as much as the number of count bits that toggle. At typ the lowest level, 0.978 V (0.82 AVDD), comes at edge 66, where the count steps from 63 to 64 and seven bits toggle, and the next lowest at edges 98, 34 and 114 (1.01 to 1.03 V). The header (6 um at 0.2 um) recharges VDDL in a few nanoseconds, and the MIM capacitor carries the edge. The count is right at every corner, so nothing was changed. The droop is 0.16 V at slow and 0.29 V at fast. The bench's cshunt adds 2 fF to every node of the logic, and the synapse decode's decoupling is missing, so the droop in the macro may differ.

CLAMP low for 1.3 to 2.9 ns at the wake
   CLAMP falls for 1.90 ns (typ), 2.89 ns (slow) and 1.31 ns (fast) right after PD's fall and then rises again until its release at edge 64. The always-on gate gives CLAMP = CLAMPL OR PDI. PDI falls with PD, but the sequencer's CLAMPL comes from logic on VDDL, which is still discharged at that moment, so CLAMPL is low until VDDL has risen and the reset inside the sequencer drives it high. clamp_clock is taken from CLAMP's last fall, so it is not affected. For those nanoseconds the neuron is unclamped while its power-down switches are still letting go. The always-on gate now takes PDL in place of PDI (CLAMP = CLAMPL OR PDL). PDL is high in power-down and stays high until VDDL has risen past the PDL gate's trip point, by which time the sequencer, held in reset, drives CLAMPL high. The control bench then gave clamp_glitch_ns = 0 at typ, with CLAMP at clock 64 and READY at 128 (``signoff sim signoff/anisig.toml control --corner typ`` on commit 4a00a82). The figures in the table above are from before the change. The clean-clone CI of commit eeafa86 gave clamp_glitch_ns = 0 at typ, slow and fast. In its mixed wake runs at code +60, VOUT 3 ns after PD's fall is 17, 16 and 10 mV at typ, slow and fast. The transistor wake runs before the change (CI of commit 3f187e8, a different deck) listed 0.10 V, 0.034 V and 0.061 V there, so the dip of CLAMP was the likely cause of most of that kick.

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

Compact core layout
-------------------

The core was redrawn with its rppd slope segments, trim switches and inverters and the three TRIM ports, in 133.94 by 105.94 um (14,190 um2 against 35,376 um2 before, commit 2fa60a0). From the bottom, ``layout/core.py`` places the two M4/M6 rows, the minimum-current sink, the lower mirror with its output cascodes, and the PMOS followers with the NMOS follower, the class-AB replica, the lower cascode and the minimum-current sources. The foot row above them holds the neuron's NMOS knee, gate switches and pulls and the buffer's small devices, and at its right end the six trim switches and the rail switch. The slope column stands on the foot row's pad channel at the right edge: a dummy, RUF and RDF, RU2 and RD2, RU1 and RD1, RU0 and RD0, and a dummy, so that the switched segments stand over the switches. Each switch lies within 6.5 um of its own segment. Left of the column are the upper mirror over three rows (with the replica, the neuron's PMOS switches and M1, the trim inverters and the input pair at the rows' ends) and the two M3/M5 rows. Each row lies between its gate channel and its pad channel. Nets whose tracks do not meet share a Metal3 track. Each trunk stands near the mean of its stubs, and the ports and every trunk that reaches the column's channel stay left of the column. The column's pins drop on Metal4 into the foot row's channel, so they never meet the pads' Metal2 stubs that come up from below. The notes below come from drawing it with ``python3 layout/core.py`` and ``signoff run signoff/core.toml --only drc,lvs`` in the working tree before commit 2fa60a0. The final figures come from the runs named in the table at the end.

Slope segments at their own leg pitch
   The first column put neighbouring rppd segments 0.18 um apart, the PCell's own leg spacing, so that every leg had the same neighbour. The SalBlocks, drawn 0.2 um past each leg, then overlapped, and DRC reported Sal.e (8), Rppd.c (8), Rppd.a (4) and Rppd.e (4) at the segments' feet, where the merged SalBlock no longer stood 0.2 um from each contact. The segments now stand 0.82 um apart, which is the two 0.2 um margins and the 0.42 um of Sal.b. The twin segments of the two chains see the same gaps, and a two-leg dummy closes each end of the column.

Minimum metal areas at stacked vias
   To save height, the top gate track lies at the height of the gate contacts' vias and the first pad track at the tallest device's pad vias, so some stubs were a lone via. DRC reported 141 M2.d (0.144 um2), 20 M3.d at the column's pin stacks, whose Metal2 and Metal3 pads are 0.29 by 0.2 um, and one M3.d on a short track. Every stub now runs at least 0.72 um, on past its via towards its device, the pin stacks carry 0.55 um pads up the leg, and every track is at least 0.72 um long.

Column wider than the rows beside it
   With the segments 0.82 um apart the column is 53.6 um wide, so the rows beside it may be 77.7 um at most while the M4/M6 rows (two 30 um fingers and two dummies, each with a tap, 133.3 um) set the width. An upper mirror row of four 40u/4u lines needs a tap before every line under TAP_RUN and is 81.9 um, which made the core 138.08 um wide (15,406 um2). The upper mirror now goes over three rows (diode, output, diode; output, diode, output; diode, output), which keeps the lines interleaved, four of each, and leaves room at the rows' ends for the replica, the neuron's PMOS devices, the trim inverters and the input pair.

Tracks that could not be shared
   The first cut put every trunk in one block 40 to 60 um from the left edge, so each track ran to that block and two nets could rarely share one. That core was 133.94 by 117.60 um (15,751 um2, script only). Each trunk now takes the free slot nearest the mean of its stubs, and nets whose spans do not meet share a track, from the left. Neighbouring pads of one net are joined on Metal1 above the devices. The floor plan turns each device so that its source is its left pad, so the series chains (M2's five segments, the battery copies, the tail and floor switches) and the sources of the mirror lines join without a track. With the upper mirror over three rows, the core came to 133.94 by 111.06 um (14,875 um2), DRC and LVS clean.

Rows above the column's top
   The last row beside the column, the neuron's small devices with 3 gate and 8 pad tracks, ended 2.6 um above the column's top. The NMOS knee devices, gate switches and pulls moved into the foot row, their PMOS twins and M1 to the end of an upper mirror row, and the trim inverters to the end of another. The foot row then had no room for the trim switches at the column's left end, so the column was turned round and the switches sit at the right end, under the switched segments. The ports' trunks also ended 1 um above the top row, as in the earlier script, and now end at the top edge. The core is 133.94 by 105.94 um, with the rows beside the column 0.2 um above its top.

Figures of the first compact cut

   ==============================================  ===============================  ==========================================
   Figure                                          Value                            Run
   ==============================================  ===============================  ==========================================
   Bounding box, core.area_um2                     133.94 by 105.94 um, 14,190 um2  ``signoff run -j 2 signoff/core.toml``, SIGNOFF PASS
   drc                                             no violation                     same run
   lvs                                             119 devices and 13 ports match   same run
   Wiring capacitance (pex)                        1,823 fF                         same run
   swing_high (core), typ, slow, fast              0.9580, 0.9782, 0.9272           same run
   swing_low (core), typ, slow, fast               0.0368, 0.0192, 0.0951           same run
   core_m5_finger_as_m3                            caught by lvs                    same run, faults group
   transfer, typ: max_error_pct                    4.5429 %                         ``signoff sim signoff/anisig.toml transfer --corner typ -j 1``
   transfer, typ: vb_frac                          0.49935                          same run
   transfer, typ: smallest step                    0.801 mV                         same run
   transfer, typ: swing high, low                  0.9581, 0.0368                   same run
   transfer, typ: follower margins n, p            379.8 mV, 286.8 mV               same run
   model, typ: model_centre, model_agreement       -7.39 nA, 0.843 %                ``signoff sim signoff/anisig.toml model --corner typ -j 1``
   neuron_m4_as_m3, transfer at typ                91.471 %                         transfer bench on a copy of 2fa60a0 with the patch applied
   neuron_m4_as_m3, model_centre at typ            27,058 nA                        model bench on the same copy
   ==============================================  ===============================  ==========================================

   Every run is on commit 2fa60a0. The extraction holds 241 transistors (150 PMOS and 91 NMOS, each drawn finger and dummy its own device), the eight slope segments and their two dummies, and the MIM capacitor. The extracted capacitors on VOUT add up to 180 fF and those on SUM to 126 fF. The old layout had 2,578 fF of wiring (clean-clone CI of commit eeafa86). Both layout fault patches were regenerated against the new script and pass ``git apply --check`` on a clean copy of the commit. The transfer and model benches simulate the extracted core with the bias, synapses and power gate on their schematics. The faults of the channel configuration, the centre, wake, step, loop and power benches, and the crossings were not run on the new layout.

Divider gap in the slope column
   The divider's gap, XRGP and XRGN, stands at the left end of the slope column in the same 40.4 um legs, and the slope legs were shortened from 50.5 to 40.4 um. With a dummy at each end the core came to 142.86 by 106.78 um (15,255 um2). The gap now closes the column's left end in place of a dummy, because only its total has to match, and the rows stand 1.5 um from the column in place of 2 um, which DRC accepts. One trunk (VB, now a probe on one track only) was a lone via with 0.058 um2 of Metal4 against M4.d, and every trunk now runs at least 0.72 um. The core is 140.36 by 106.78 um, 14,988 um2, with DRC and LVS clean and the two layout faults regenerated (``signoff run signoff/core.toml`` on commit 2d588f3, SIGNOFF PASS).

Drawn blocks
------------

The synapse, the bias and the power gate are drawn by short scripts, ``layout/synapse.py``, ``layout/bias.py`` and ``layout/power_gate.py``, beside ``layout/core.py``. What the core's script had for reaching the kit moved into ``layout/kit.py``, which all four import: a PCell placed with its pins found, a gate contact, a substrate or well tie, a via stack, the row placement between a gate channel and a pad channel with Metal4 trunks, a resistor column standing on a row's channel, the MIM over its trunks, and a main function that draws a block from the command line. The core's GDS built through the module is identical to the one built before the move (``pya.LayoutDiff`` on commit e04a623, and again after each block's change to the module). The Makefile draws every block by one pattern rule, each build with a temporary folder of its own (design review, row 35).

Each block is signed off alone in an analog configuration of its own (``signoff/synapse.toml``, ``signoff/bias.toml``, ``signoff/power_gate.toml``) with drc, lvs, pex, one row on the block and one planted layout fault that lvs catches. Every channel row of ``signoff/anisig.toml`` simulated the four extractions (the core, each of the four synapses, the bias and the power gate) until the channel was drawn as one (Drawn macro). No wire load stood inside the three schematics. The estimated loads of ``cells/channel.spice`` stood for the routes between the blocks until the macro was drawn, and the drawn channel's extraction replaced them (Drawn macro).

Synapse layout
~~~~~~~~~~~~~~

The synapse is drawn by ``layout/synapse.py`` from the kit's PCells through ``layout/kit.py``, in 106.88 by 52.24 um (synapse.area_um2 of 5,583 um2). Four synapses are to stand in a two-by-two grid above the core, and for the macro to fit in 0.05 mm2 each must be at most 111 um wide and 53 um tall.

From the bottom, five rows hold the NMOS sinks, three to a row, a dummy of the unit's 0.5/16 um at each end, each unit with its 2/2 um cascode on its right, so that the unit's drain and the cascode's source join on Metal1 without a track. The decode on VDDL follows in two rows of its own, the pull-ups below and the pull-downs above, bit by bit in the same order, so that the two halves of each gate line up. The next row holds the sixteen switches, each group's dump and steering switch on its drain line, bit by bit in the decode's order and mirrored from bit to bit so that two bits share a well or a substrate run. Three rows of five PMOS sources, each with its cascode and a 0.5/8 um dummy at each end, close the top. The groups of 1, 2, 4 and 8 units are laid out by the tables ``SINKS`` and ``SOURCES``, and each table is point-symmetric about its middle unit, which is the group of one, so the centroid of every group is the array's centre.

Every dummy is off, with its gate, drain and source on its rail. The kit draws it as a tied MOS (``tied=True``): its gate contact's Metal1 runs below the device to its first source, so the gate takes no track. The pull-up row stands next to the sinks, to keep its VDDL well away from the AVDD wells of the switch and source rows (NW.b1 asks 1.8 um between wells of different nets). The kit ties every well and substrate run at its ends and every 30 um, and signoff's drc (the kit's deck, which holds LU.b) passes. The extraction holds 158 transistors: the 142 of ``cells/synapse.spice`` and 16 dummies, which LVS drops. No device is folded, so ``cells/synapse.spice`` did not change.

The sink rows set the width (106.54 um of devices and ties). The decode rows are 54.2 um wide and the switch row 45.3 um, so about 52 by 13 um stays empty at their right. The channels set the height. Each sink and source row has two gate tracks and two to four pad tracks, the decode rows five gate and four pad tracks each, and the switch row four gate and eight pad tracks.

The notes below come from the redraw (commit 65143d5). The floor plans that were tried first were placed by scratch copies of the script through the kit's placement alone, and were not drawn or checked. The adopted drawing passed drc and lvs at the first run.

Decode in one row
   The decode row of commit dec44f6 was 121.46 um wide. Its five well runs need at least five ties and four 2.5 um well gaps, which leave 114.7 um or more for 66 devices, so the decode can't fit 111 um in one row.

Decode split by bits
   The decode was first split into two rows of two bits each, with the switches at the right end of the source rows. The placement came to 119.36 by 62.30 um. Each decode row needed 6 gate and 8 pad tracks, because every gate net of a bit crosses its bit's well boundary, and the switches' gate nets ran from the decode across the source rows' gate channels to their trunks (up to 10 gate tracks in one row). The decode is now split by polarity instead. In the pull-up and the pull-down row the gates' stubs share their x, and each row needs 5 gate and 4 pad tracks over 0.5 or 0.3 um of device height. The switches stand in a row of their own above the decode, bit by bit in its order, so their gate nets run over short tracks too.

Dummy gates on a track
   Each row of units carried its two dummies' gates on a track of their rail, which spanned the row, so each of the eight unit rows had a third gate track. The kit's ``Block.mos`` now takes ``tied=True`` for a MOS whose gate is on its source net, and draws the tie on Metal1 below the device. The adopted floor plan placed at 106.54 by 55.40 um with the dummies on tracks and at 106.54 by 52.04 um with tied dummies, and it draws at 106.88 by 52.24 um. The core, power gate and bias GDS that ``make layout`` builds with the new kit are identical to those of commit d32436d (``pya.LayoutDiff``).

Folded cascodes
   With ng=2, a 2/2 um cascode is 1 um high instead of 2 um, but 5.06 um long instead of 2.68 um, and a sink row would be 113.7 um wide. No device was folded.

Width against 106 um
   A sink row needs six ties, because a unit, its cascode and the next unit exceed the kit's 30 um run, and it is 106.54 um wide. The second target of 106 by 55.5 um is therefore out of reach with the kit's ties, and the first one (111 by 53 um) is met.

Runs
   Every figure below is on commit 65143d5. The channel runs simulate the extractions that ``signoff/anisig.toml`` names (the core, the four synapses, the bias and the power gate), and used the same extracted synapse as the sign-off run. The fault run was made in a detached worktree of the commit with ``tests/faults/synapse_cascode_on_vbn.patch`` applied and ``make layout`` run there.

   ===============================================  ============================================  ==============================================================
   Figure                                           Value                                         Run
   ===============================================  ============================================  ==============================================================
   drc                                              no violation                                  ``signoff run signoff/synapse.toml -j 2``, SIGNOFF PASS
   lvs                                              142 devices and 14 ports match                same run (158 transistors with the dummies)
   synapse.area_um2                                 5,583 (106.88 by 52.24 um)                    same run (6,429 on dec44f6)
   synapse.wiring_fF                                618 fF                                        same run (1,053 fF on dec44f6)
   full_scale_error, typ, slow, fast                4.251, 2.007, 3.731 nA (limit 50)             same run
   synapse_sink_in_wrong_group                      caught by lvs (ND2 and ND3)                   same run, faults group
   synapse_error, typ                               15.915 nA (limit 50, 15.93 in CI d457549)     ``signoff sim signoff/anisig.toml synapse --corner typ -j 1``
   synapse_cascode_on_vbn, synapse_error at typ     207.34 nA (limit 50)                          the same in the fault's worktree
   core, power gate and bias GDS                    identical to those of d32436d                 ``make layout`` on both commits, ``pya.LayoutDiff``
   ===============================================  ============================================  ==============================================================

   The other benches of ``signoff/anisig.toml`` and the other corners of the synapse bench were not run on this drawing. ``doc/synapse_layout.png`` still shows the drawing of dec44f6, because ``doc/datasheet_plots.py`` draws every plot from a channel run and can't draw one block alone.

The notes below come from the earlier drawings, made with ``make layout`` and ``signoff run signoff/synapse.toml --only drc,lvs`` in the worktree before commit e9c6225, and then before commit dec44f6. The drawing of dec44f6 was 122.08 by 52.66 um (6,429 um2) in nine rows: five rows of sinks with the switches at the right end of the first three, one decode row on VDDL 121.5 um wide, and three rows of sources with the switches at the right end of the first two.

Gate and pad stubs of short devices
   The first script put the decode's NMOS (0.3 um wide) and PMOS (0.5 um) in one row whose height was 0.5 um, and drc reported M2.b twice (0.21 um) in the decode row. A 0.3 um device's pad via sits 0.2 um below the row's first pad track, so the kit runs its Metal2 stub down from the track by 0.72 um (M2.d), and the stub of a gate on the top gate track runs up by as much. The two ended 0.12 um apart. A least height of 0.6 um for the row gave 46 M2.b notches instead, because the 0.5 um devices' pad vias then sat 0.1 um under the track. The decode row was first given a least height of 1 um, the height of a switch, through ``Block.row``, so every pad via is either on the first track or at least 0.5 um below it. The rule then stood in the caller while the kit's docstring asked every script to remember it, so the kit's ``Block.place`` now applies it itself: a row under 1 um whose devices differ in width is 1 um high, and ``Block.row`` takes no height. Of the four blocks only the synapse's decode row meets that condition, and the core, synapse, bias and power gate GDS from ``make layout`` are identical to those built before the move (pya.LayoutDiff, in the commit that made it).

Decode tracks
   With the decode's NMOS in the left half and its PMOS in the right half of one row, every gate and output net ran across both halves, and the row needed 15 gate tracks and 18 pad tracks, about 17 um of height in a block of 118.14 by 61.06 um (7,214 um2, commit e9c6225). Each bit's NMOS now stands beside its PMOS, and the order is mirrored from bit to bit, so a bit's nets stay within about 30 um and share tracks with the other bits' nets. The row needs 6 gate and 9 pad tracks. It is 121.5 um wide, which sets the block's width, and the block is 122.08 by 52.66 um.

Sources beside the sinks
   A floor plan with the sinks and sources side by side in five common rows (sinks left, sources right, switches between them) and the decode below was also placed and not drawn: 183.5 by 38.0 um, 6,974 um2. Spreading the switches one group a row gave 6,474 to 6,525 um2 against 6,372 um2 for the adopted rows (placement only).

Cascode fault in the layout
   ``synapse_cascode_on_vbn`` now patches ``layout/synapse.py`` and draws the cascode gates of the group of eight on VBN, and ``make layout`` rebuilds it. The schematic patch moved every group's cascodes and gave 623.5 nA. With eight of the fifteen sinks moved, the channel's synapse bench gave 207.37 nA at typ, four times the specification's 50 nA. On the full-scale bench the same patch gave 51.06 nA at typ (the sink carried 1,448.9 nA), which misses 50 nA by only 1 nA, so ``signoff/synapse.toml`` does not list it as a fault.

Full-scale bench
   ``benches/synapse_cell.sp`` runs two instances of the synapse on the bias and power gate schematics at one operating point, one at code +15 and one at -15, each with its SUM held at 0.45 AVDD (the VREFS divider's ratio) through 1 kOhm. SUM then sits 0.5 to 1.1 mV below VREFS at full scale (sum_offset_mv). One run takes about 4 s.

Runs of commit dec44f6
   Every figure below is on commit dec44f6 unless the row names e9c6225, the first cut (118.14 by 61.06 um). The channel runs simulate the extracted core and the extracted synapse, with the bias, power gate and sequencer on their schematics. Today's figures are those of the clean-clone CI of 3ba7cbb, with the synapses on their schematic. The worktree's GDS was rebuilt for dec44f6 about a minute after the channel run on e9c6225 started, and the extracted netlist in that run's folder is that of e9c6225's layout (its inner net names carry e9c6225's row heights).

   ===============================================  ====================================  ==============================================================
   Figure                                           Value                                 Run
   ===============================================  ====================================  ==============================================================
   drc                                              no violation                          ``signoff run signoff/synapse.toml -j 1``, SIGNOFF PASS
   lvs                                              match, 158 transistors with dummies   same run
   synapse.area_um2                                 6,429 (122.08 by 52.66 um)            same run
   synapse.wiring_fF                                1,053 fF                              same run
   full_scale_error, typ, slow, fast (extracted)    4.25, 2.01, 3.73 nA (limit 50)        same run
   full_scale_error, typ, slow, fast (schematic)    4.25, 2.01, 3.73 nA                   ``signoff sim signoff/synapse.toml synapse_cell --corner typ,slow,fast --schematic``, commit e9c6225
   synapse_sink_in_wrong_group                      caught by lvs (ND2 and ND3)           same run, faults group
   synapse_error, typ (today 15.89 nA)              15.849 nA                             ``signoff sim signoff/anisig.toml synapse --corner typ``
   synapse_error, fast (today 17.52 nA)             18.062 nA                             ``signoff sim signoff/anisig.toml synapse --corner fast``
   synapse_error, slow (today 8.13 nA)              8.109 nA                              ``signoff sim signoff/anisig.toml synapse --corner slow``
   powerdown_current, fast (today 111.3 nA)         111.19 nA (limit 200)                 ``signoff sim signoff/anisig.toml powerdown --corner fast``
   bias_settled, typ (today 79.2 clocks)            83.16 clocks (code -60, VBPC)         ``signoff sim signoff/anisig.toml wake --corner typ -j 2``
   wake_settle, typ (today 0.019 %)                 0.0191 % (code -60)                   same run, wake_ready 128 at every code
   bias_settled, slow (today 78.2 clocks)           80.20 clocks (code -60, VBPC)         ``signoff sim signoff/anisig.toml wake --corner slow -j 2``
   wake_settle, slow (today 0.019 %)                0.0188 % (code -60)                   same run, wake_ready 128 at every code
   bias_settled, fast (today 68.2 clocks)           71.16 clocks (code +60, VBN)          ``signoff sim signoff/anisig.toml wake --corner fast -j 2``
   wake_settle, fast (today 0.015 %)                0.0154 % (code -60)                   same run, wake_ready 128 at every code
   synapse_error, typ, commit e9c6225               15.895 nA                             ``signoff sim signoff/anisig.toml synapse --corner typ``
   synapse_cascode_on_vbn, synapse_error at typ     207.37 nA (limit 50)                  the same on a copy of the commit with the patch applied and ``make layout``
   synapse_cascode_on_vbn at typ, commit e9c6225    207.32 nA                             the same on a copy of e9c6225
   ===============================================  ====================================  ==============================================================

   With the synapses extracted, bias_settled rose by 2 to 4 clocks at every corner (83.16, 80.20 and 71.16 clocks at typ, slow and fast against 79.2, 78.2 and 68.2), and the last line is VBPC at code -60 (typ, slow) or VBN (fast). Each extracted synapse adds its own wiring on the bias lines to the channel's wire loads, which stay in ``cells/channel.spice`` for the wiring between the synapses. Which share of the 1,053 fF of wiring falls on each bias line was not read out. The centre, step, loop, power, transfer, control and model benches, the faults of the channel configuration and the crossings were not run with the synapse extracted.

Bias layout
~~~~~~~~~~~

The bias is drawn by ``layout/bias.py`` from the kit's PCells with ``layout/kit.py`` and signed off alone in ``signoff/bias.toml``. It is 105.83 by 61.51 um, 6,509 um2, inside the 106 by 62 um that the macro's plan allows the bias when 80 by 80 um cannot be met. From the bottom, four rows hold the NMOS replica of VBN with three, three, two and two units, each unit beside its own cascode between two dummies of the unit's size, every second row mirrored. The NMOS pulls and XMQ stand at the right end of the first two-unit row. The fifth row holds the NMOS master and its three copies, and the sixth the PMOS master and its two copies with the PMOS pulls, XMA and XMDS at its right end. Two rows of five units hold the PMOS replica of VBP. The rhigh column stands on the last row's pad channel across the block's width: the VREFS string between two dummies, then XRNM and XRPM between two dummies, then XRN and XRP between two dummies.

Each NMOS mirror leg is drawn as its source switch, mirror device and cascode side by side, so that the leg's inner nets join on Metal1. The four legs stand in one row between two 2u/10u dummies, with the master second and XMNP, the copy that feeds the PMOS master, beside it. The three PMOS legs (mirror device and cascode) stand in one row between two 4u/4u dummies, with the master in the middle. The cascodes of the NMOS legs are folded into two fingers of 4 um (XMNMC, XMNPC, XMNAC and XMNUC, ng=2) and those of the PMOS legs into four fingers of 4 um (XMPMC, XMPNC and XMPQC, ng=4), so that both master rows are 4 um high. ``cells/bias.spice`` gives the same ng, and every W, L and junction area is unchanged. Every other device keeps one finger.

Every rhigh resistor is drawn as three straight 0.5 um legs in series, joined at the head and the foot in turn on Metal1, so that the column is 17.2 um high: 16.6 um legs for each 50 um unit of the string, 11.27 um legs for the 34 um resistors and 13.27 um legs for XRN's 40 um. A leg is a little shorter than a third of its resistor, because the two joins add four contacts of about 160 Ohm each. In the kit's model each resistor then keeps its schematic value within 0.03 % at typical and within 0.22 % at the resistor corners (res_bcs and res_wcs), and because every unit of the string is split alike the divider ratio is unchanged. LVS merges the legs in series and finds each resistor within 0.6 % of its schematic length. The string runs from its AVSS end at the left to DIVTOP at the right, so DIVTOP and the pairs stand above the pulls and the header that share their nets.

A dummy transistor's gate is tied on Metal1, under the device, to the tap beside it, so no row needs a rail track in its gate channel for its dummies. A tie stands between neighbouring legs of each master row and between neighbouring NMOS unit pairs, and after every second pair in the PMOS replica rows. These rows add no tap of their own within 40 um of run, so no tap splits a unit from its cascode or a mirror from its cascode. Every run between ties is under 40 um, and a scratch script (not kept) measured the N+ and P+ Activ of the GDS of commit 02045d7 against the ptap1 and ntap1 areas grown by 20 um and found no area outside them. The deck's own LU.b only asks that an N+ area touch a tie grown by 20 um.

Each net with a pin in the column has its trunk right on that pin's Metal4 drop, and the other trunks, the ports' among them, cross the column between the drops on their way to the top edge. The foot channel then carries four tracks. The kit gained what this needs, each change off by default: a ``TIE`` marker and a ``tap_run`` for ``Block.row``, a ``tied`` gate for ``Block.mos``, and ``over`` for ``Block.stand``. The core, synapse and power gate GDS that ``make layout`` builds with the kit of commit 02045d7 are identical to those built with the kit of commit d32436d (``pya.LayoutDiff``).

The box of 80 by 80 um was not reached. The NMOS master row is 95.64 um wide with one-finger cascodes and 105.16 um with two, and a row of two NMOS replica units with their cascodes and two dummies is 80.68 um even with ties, so none of these rows fits 80 um (placement only, ``Block.place`` on trial floor plans in a scratch script, worktree of commit d32436d).

=============================================  =====================================  ===================================================================
Figure                                         Value                                  Run
=============================================  =====================================  ===================================================================
drc                                            no violation                           ``signoff run signoff/bias.toml -j 2``, commit 02045d7, SIGNOFF PASS
lvs                                            94 devices and 12 ports match          same run
bias.area_um2                                  6,509 (105.83 by 61.51 um)             same run
bias.wiring_fF                                 782 fF                                 same run
vbn_copy_error, typ, slow, fast                3.063, 0.366, 1.451 nA (limit 8.3)     same run
bias_copy_on_master_drain, planted fault       caught by lvs (46 nets against 47)     same run, faults group
Extracted wiring on VBN, VBNC, VBP, VBPC       191, 115, 125, 73 fF                   sum of each net's capacitors in the same run's netlist
transfer_error, typ (README 2.665 %)           2.665 %                                ``signoff sim signoff/anisig.toml transfer --corner typ -j 1``, 02045d7
swing_high, swing_low, typ                     0.9719, 0.0259 of AVDD                 same run
follower_margin_n, follower_margin_p, typ      379.8, 286.8 mV                        same run
monotonic, typ, smallest step                  0.511 mV                               same run
=============================================  =====================================  ===================================================================

The extraction holds 78 rhigh legs (the 60 legs of the string, the 12 of the pairs and six dummies, which LVS drops as shorted) and 99 transistors: the schematic's 70, the cascodes' extra 13 fingers and 16 dummies. The first drawing gave vbn_copy_error at 2.974, 0.352 and 1.931 nA, and 206, 115, 136 and 94 fF on VBN, VBNC, VBP and VBPC. The channel's transfer bench at typical on the new extraction gave the README's figures for every row to the digits shown (transfer_error 2.665 %, swing 0.9719 and 0.0259, follower margins 379.8 and 286.8 mV), in 11 min 14 s. The centre, step, loop, power, synapse, wake, powerdown, control and model benches of ``signoff/anisig.toml`` and its faults were not run on this drawing, so bias_settled in particular is not known for it. ``doc/bias_layout.png`` still shows the first drawing, because ``doc/datasheet_plots.py`` draws every plot from a whole signoff run of the channel and cannot draw one block alone.

The notes below come from placing the floor plan with ``Block.place`` in a scratch script and from ``make layout``, ``signoff extract signoff/bias.toml`` and ``signoff run signoff/bias.toml --only drc,lvs`` in the worktree before commit 02045d7. Heights are those of the placement, without the 0.22 um by which the drawn box exceeds it.

Bent rhigh legs
   The PCell's own bends were tried first: XRNM as b=1 with l=16.66 um, which the kit's model counts as 34 um, and XRPM as b=3 with l=8.16 um. ``signoff extract`` refused both, with L=34.5 and L=36.18 um in the layout against 34 in the schematic. Magic measures a bent leg along its centre line, 1.18 um for each bend, while the kit's model counts 0.68 um, so a bent rhigh cannot both keep its resistance and match a straight schematic resistor within 1 %. The resistors are drawn as straight legs in series instead.

Split legs too long
   Two 17 um legs in series came out 0.29 % above one 34 um leg at typical in the kit's model, and two 25 um legs 0.20 % above 50 um, because each extra leg adds two contacts. The legs were shortened until the series string matched the single resistor (an ngspice deck on the kit's ``cornerRES.lib``, not kept).

Tracks of the column's nets
   With the column across the block and every trunk at the mean of its stubs, each net of the column ran from its pin to a trunk in the middle of the block, and the foot channel needed 12 tracks (105.16 by 67.94 um). Trunks on the free slot nearest each pin still left 8 tracks, because the pairs' pins, 1.32 um apart, leave no free slot between them (66.68 um high). Each such net now has its trunk on its own pin's drop.

Rail tracks of the dummies
   Every row carried a gate track on AVSS or AVDD for its two dummies' gates, eight tracks in all. With the dummies' gates tied to their taps and the trunks on the pins' drops, the placement came to 105.16 by 62.06 um.

Taps that split a pair
   With the kit's tap every 30 um of run, a three-unit NMOS row took six taps, one before almost every 16 um unit, and was 106.54 um wide, over the 106 um allowed. In the mirrored PMOS replica row a tap fell between a cascode and its unit, so PR6 and PR8 needed tracks in the foot channel. Ties between the pairs and a 40 um run bring the three-unit row to 103.14 um and keep every pair whole.

Column height of the pairs
   With the pairs in two legs of 16.95 um, the column was 17.56 um high and the placement 62.06 um, which with the drawn box's margin is over 62 um. Three legs of 11.27 um bring the column to the string's 16.6 um legs, and the placement to 61.29 um. ``make layout`` then gave 105.83 by 61.51 um, and drc and lvs passed at the first run.

The first drawing (commits cf01aad to d32436d) was 152.12 by 64.51 um, 9,814 um2. Two full-width rows held the NMOS replica, five units a row, and the column of straight 34, 40 and 50 um legs stood on the second row's pad channel at the right edge, with every other row left of it and about 20 um of width beside the column empty over its 51 um. With 2 um long dummies at the ends of the four replica rows in place of the units' 16 and 8 um, that floor plan came to 136.32 by 65.13 um, 8,879 um2 (placement only, a scratch run of the script's floor plan, not drawn or checked). It was not adopted, because dummies of the unit's own size keep the end units' surroundings closest to those of the inner units, and the redraw keeps them. The notes and runs below belong to the first drawing.

Straight rhigh legs in the kit's column
   The kit's column drops every resistor pin on Metal4 at the pin's own x into the foot row's pad channel. The core's rppd segments have their pins on different legs, but an rhigh with b=0 has its head pin right above its foot pin, so the head's drop would have run over the foot's via stack and shorted the resistor. This was found by reading ``layout/kit.py`` before the first build, not by a failed run. The kit now drops a head pin 0.66 um to the right, beside the leg, where a pin below it shares its x, and jogs to it on Metal4. The core's drawing has no such pin and its GDS is unchanged (``make layout`` before and after, compared with ``pya.LayoutDiff``).

Divider string without a track for every node
   Given to the column pin by pin, the twenty divider units would have put 19 inner nets onto tracks of the foot channel, about 8 um of height. The units stand as a serpentine instead: each unit's head or foot meets its neighbour's on a Metal1 bar that the block draws itself, and only DIVTOP, VREFS and the string's AVSS end go down to the channel. The kit's resistor now takes a pin without a net, which it leaves out of the routing, and records both ends of each resistor for the block's own joins.

Mirrored replica rows
   Reversing a row's device list would have put each unit's inner pad on the far side from its cascode's, so that every NR and PR net would have needed a track. The mirrored rows swap source and drain of the unit and its cascode instead, and each pair still shares its pad on Metal1. This too was seen in the code before the build.

Layout script shaped like the core's
   The first script's build function and main block had the same shape as those of ``layout/core.py``, and ``duplicates --change`` listed them as a pair. The kit has since gained a main function that draws a block from the command line, and the script now calls it. The bias overrides the kit's draw step to join its divider string after the kit has drawn the rows and the column, and ``duplicates --change --base main`` lists no pair.

Ammeter sign in the copy bench
   The first run of the bench printed 2003 nA at typ, because VSINK's current is negative when it flows into the units. The bench now reads the current with its sign turned, and the schematic gave 2.97 nA at typ.

The commits cf01aad, eecf7f5 and 23e1a85 named in these notes were first made before the drawn synapse and power gate were merged, and their channel runs were made then, so in those runs the synapses and the power gate are schematics. The same commits were then replayed onto the merge of the synapse (e3b71e1), and 3a30b83 moves the script onto the kit's main function. The bias's GDS is the same before and after (9,814 um2, DRC and LVS clean), and the kit change leaves the GDS of the core, the synapse and the power gate unchanged (built with the earlier and the changed ``layout/kit.py``, compared with ``pya.LayoutDiff``).

``signoff run signoff/bias.toml --only drc,lvs`` passed DRC (the kit's deck, LU.b among its rules with no item) and LVS on commit cf01aad, and ``signoff extract signoff/bias.toml`` wrote the extraction. Every rhigh in the extraction carries the schematic's w, l and b (0.5 um, 34, 34, 40, 34 and twenty times 50 um, b=0, and six shorted dummies). A scratch script (not kept) measured the NMOS and PMOS Activ of the GDS against the ptap1 and ntap1 areas grown by 20 um and found no area outside them.

The row vbn_copy_error runs ``benches/bias.sp``: IREF as 1 uA with 1 GOhm and 1 pF, PD held low through the power gate's schematic, and ten bench copies of the synapse's NMOS unit (0.5u/16u) and cascode (2u/2u) on VBN and VBNC, whose drains sit at 0.45 AVDD through a 0 V ammeter. The limit of 8.3 nA is 50 nA over 6 uA, the share of the specification's summed synapse current error that falls on the unit current.

==========================================================  ===========  ========  ========
Run                                                         typ          slow      fast
==========================================================  ===========  ========  ========
vbn_copy_error, schematic (``--schematic``), cf01aad        2.970 nA     0.353 nA  1.933 nA
vbn_copy_error, extracted bias, cf01aad                     2.974 nA     0.352 nA  1.931 nA
vbn_copy_error, ``signoff run signoff/bias.toml``, 23e1a85  2.974 nA     0.352 nA  1.931 nA
centre_sigma, bias and core extracted, eecf7f5              21.60 nA     23.00 nA  22.75 nA
centre_sigma, bias schematic, core extracted, eecf7f5                              25.46 nA
centre_sigma, clean-clone CI of 3ba7cbb                     21.84 nA     22.68 nA  25.46 nA
synapse_error, bias and core extracted, eecf7f5             15.91 nA     8.131 nA  17.51 nA
synapse_error, clean-clone CI of 3ba7cbb                    15.89 nA     8.13 nA   17.52 nA
bias_settled, bias and core extracted, eecf7f5              82.20        81.16     68.20
bias_settled, bias schematic, core extracted, eecf7f5       79.16 (-60)
bias_settled, clean-clone CI of 3ba7cbb                     79.2         78.2      68.2
wake_settle, bias and core extracted, eecf7f5               0.0183 %     0.0190 %  0.0145 %
wake_settle, clean-clone CI of 3ba7cbb                      0.019 %      0.019 %   0.015 %
powerdown_current, bias and core extracted, eecf7f5                                111.1 nA
powerdown_current, clean-clone CI of 3ba7cbb                                       111.3 nA
==========================================================  ===========  ========  ========

The bias rows come from ``signoff sim signoff/bias.toml bias --corner typ,slow,fast [--schematic] -j 2``. The channel rows come from ``signoff sim signoff/anisig.toml BENCH --corner C --out FOLDER -j N`` (centre with -j 2 at typ and -j 1 at slow and fast, synapse with -j 1, wake with -j 2), with the core's and the bias's layout keys in ``signoff/anisig.toml`` and the synapses and the power gate from their schematics. The centre run at typ took 3 min 10 s and the wake runs at typ 3 min 43 s. ``signoff run signoff/bias.toml -j 2`` on commit 23e1a85 ended SIGNOFF PASS (drc, lvs, pex, spec, faults), and its fault bias_copy_on_master_drain was caught by lvs (46 nets in the layout against 47 in the schematic).

centre_sigma at fast moved from 25.46 to 22.75 nA with the bias extracted. The same bench on the same commit with the bias's layout key taken out of a scratch copy of ``signoff/anisig.toml`` gave 25.46 nA again, so the move comes from the extraction. The two runs' offsets sample by sample correlate by only 0.18, with means 0.42 nA apart, because the extraction numbers the bias's devices afresh and each sample then draws other mismatch values. A sigma from 30 samples is only known to about 13 % (3.3 nA here), so the move lies within that spread.

In the wake run at typ, code -60, the bias lines settled 3 to 6 clocks later with the bias extracted. VBPC settled at clock 82.20 against 79.16 with the bias's schematic on the same commit (the scratch copy above), VBP at 81.16 against 78.20, VBN at 65.16 against 60.20 and VBNC at 65.16 against 59.16. The extraction adds the bias's own wiring to the channel's estimated wire loads, which stay in ``cells/channel.spice`` for the routes between the blocks: 206 fF on VBN, 115 fF on VBNC, 136 fF on VBP and 94 fF on VBPC (the sum of each net's extracted capacitors). VBN and VBP run on tracks the length of their replica rows, about 150 and 90 um. bias_settled keeps at least 17.8 clocks of margin at every corner.

After the rebase every block of the channel but the sequencer and the top's gates simulates its extraction (core, bias, synapse and power gate). On commit 3a30b83 the channel benches gave:

==============================================  ========  ========  ========
Row, every analog block extracted, 3a30b83      typ       slow      fast
==============================================  ========  ========  ========
centre_sigma, 30 samples                        21.87 nA            23.18 nA
synapse_error                                   15.93 nA
bias_settled                                    85.16     82.20
wake_settle                                     0.0187 %  0.0190 %
wake_ready                                      128       128
powerdown_current                                                   110.9 nA
==============================================  ========  ========  ========

These come from ``signoff sim signoff/anisig.toml centre --corner typ -j 2`` and ``--corner fast -j 1``, ``... synapse --corner typ -j 1``, ``... wake --corner typ -j 1`` and ``--corner slow -j 1``, and ``... powerdown --corner fast -j 1``. The centre run at slow, the synapse runs at slow and fast and the wake runs at fast were not made after the rebase. bias_settled at typ is set by VBPC at code -60 (clock 85.16, against 82.20 with the synapses' and the power gate's schematics), so their extractions add about 3 more clocks. At slow it is VBPC at code -60 again (82.20 against 81.16).

``signoff run signoff/bias.toml -j 2`` on commit 3a30b83 ended SIGNOFF PASS (lock, drc, lvs, pex, spec and faults passed, lef, rebuilt and goals not applicable), with bias.area_um2 at 9,813.6 and vbn_copy_error at 2.974, 0.352 and 1.931 nA at typ, slow and fast.

Power gate layout
~~~~~~~~~~~~~~~~~

The power gate is drawn by ``layout/power_gate.py`` in two rows of the kit's PCells. The lower row holds the NMOS devices (XMN1, XMN2, XMN3, XMD, XMN4 and XMN5) between two substrate ties, and the upper row holds the PMOS devices (XMP1, XMP2, XMP3, XMH1, XMH2, XMP4 and XMP5) in one n-well between two well ties. Each device is turned so that neighbours on one rail share a Metal1 join, and XMN5 and XMN4 sit side by side, so their series node NPDL needs no track. The two rows take 13.76 by 7.38 um of diffusion and wells. The 20 by 20 um MIM (XCL, VDDL to AVSS) is placed by the kit's ``Block.capacitor`` over the trunks, with its top plate 4 um below the top edge, so it covers the NMOS row and the lower part of the PMOS row and reaches 14.7 um below and 7.4 um left of the rows. Its bottom plate drops onto the AVSS trunk and its top plate onto the VDDL trunk through a TopMetal1 island above the plate. The seven ports are labelled on their Metal4 trunks in the top cell in the schematic's order. The bounding box is 21.51 by 24.70 um, so power_gate.area_um2 is 531.3, against the 1,500 um2 that the macro's area plan gives the power gate. The MIM and its top-plate island set the box, and the devices fit inside it.

Every device has the schematic's size, and no schematic size had to change. The narrowest fingers (XMN1, XMN4 and XMN5, 0.3 um) are on the 10 nm grid.

The block was DRC clean and matched its schematic at the first draw (``signoff run signoff/power_gate.toml --only drc,lvs`` on commit fce0f8a: no violation, 14 devices and 7 ports match).

Build steps copied from the core
   The first script ended with the same place, draw, capacitor, route, label and write steps and the same command line as ``layout/core.py``, and ``duplicates --change --base e04a623`` paired the two (layout/power_gate.py lines 51 to 61 with layout/core.py lines 208 to 218). Those steps moved into one function of the kit, ``main(block, floorplan, capacitor_size)``, which both scripts now call. The core's GDS from ``make layout`` is identical to the one built before the change (``pya.LayoutDiff``), and so is the power gate's.

Leakage limit
   The power gate's own row, power_gate_leakage, reads the AVDD current of the extracted power gate alone with PD high at fast (``benches/power_gate.sp``: PD rises at 100 ns through 1 kOhm, and the current is averaged from 1 to 2 us). Its limit is the specification's 200 nA power-down current less what the rest of the channel draws. The channel's powerdown bench with this block extracted gave 111.24 nA at fast, and the block alone 14.92 nA, so the rest of the channel draws 96.32 nA and the row's limit is 103 nA (103.68 rounded down).

Figures

   ===============================================  ==============================  ==================================================================
   Figure                                           Value                           Run
   ===============================================  ==============================  ==================================================================
   drc                                              no violation                    ``signoff run signoff/power_gate.toml -j 1``, commit 01435db, SIGNOFF PASS
   lvs                                              14 devices and 7 ports match    same run
   power_gate.area_um2                              531.3 (21.51 by 24.70 um)       same run
   Wiring capacitance (pex)                         30.56 fF                        same run
   power_gate_leakage, fast                         14.92 nA (at most 103)          same run
   power_gate_header_on_pdb, planted layout fault   caught by lvs                   same run, faults group
   Leakage, extracted, typ and slow                 0.375 nA and 0.022 nA           ``signoff sim signoff/power_gate.toml leakage --corner C``, commit 01435db
   Leakage, schematic, fast                         15.03 nA                        ``signoff sim signoff/power_gate.toml leakage --corner fast --schematic``
   powerdown_current, fast                          111.24 nA (111.3 before)        ``signoff sim signoff/anisig.toml powerdown --corner fast -j 1``
   powerdown_clamp, powerdown_ready, fast           0.0066 mV, 0.0046 mV            same run
   wake_ready, typ, codes 60, 0, -60                128, 128, 128 clocks            ``signoff sim signoff/anisig.toml wake --corner typ -j 1``
   wake_settle, typ, worst code                     0.0188 % at -60 (0.019 before)  same run
   bias_settled, typ, worst code                    79.16 clocks at -60 (79.2)      same run
   Newton iterations, typ, codes 60, 0, -60         16,228, 16,615, 16,410          same run
   control, slow: ready_clocks, clamp_clock         128, 64                         ``signoff sim signoff/anisig.toml control --corner slow -j 1``
   control, slow: vddl_min_v, vddl_count_min_v      0.7724 V, 0.9180 V              same run
   control, slow, power gate on its schematic       0.7485 V, 0.9174 V              the same command in an export of commit e04a623
   ===============================================  ==============================  ==================================================================

   The powerdown, wake and control runs and the schematic leakage run were made in the working tree of commit fce0f8a with the power gate's layout key of commit 01435db added, and the power gate's GDS of fce0f8a is identical to that of 01435db (``pya.LayoutDiff``). In those runs the core and the power gate were extracted, and the bias, synapses, sequencer and output gates were on their schematics. The channel keeps its wire loads on PDI, PDB and VDDL, which stand for the wiring between the blocks and not for the power gate's own. The schematic leakage run used an earlier copy of the deck that also printed VDDL's level. The control bench at slow gave the same clocks with the power gate extracted as on its schematic, no CLAMP glitch in either run, and a VDDL dip at release 24 mV shallower. The powerdown and wake benches at the other corners, the control bench at typ and fast, and every other channel bench were not run with the power gate extracted.

Channel on the extracted blocks
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The clean-clone CI of commit d457549 ran every row of ``signoff/anisig.toml`` with the core, the four synapses, the bias and the power gate extracted, and every configuration ended SIGNOFF PASS. The rows that the drawing can move, against the CI of commit 3ba7cbb (only the core drawn):

=================================  ========================  ========================
Row                                d457549, typ/slow/fast    3ba7cbb, typ/slow/fast
=================================  ========================  ========================
synapse_error                      15.93 / 8.11 / 18.17 nA   15.89 / 8.13 / 17.52 nA
centre_sigma, 30 samples           21.87 / 23.25 / 23.18 nA  21.84 / 22.68 / 25.46 nA
powerdown_current                  - / - / 110.9 nA          - / - / 111.3 nA
wake_ready                         128 / 128 / 128           128 / 128 / 128
wake_settle                        0.019 / 0.019 / 0.014 %   0.019 / 0.019 / 0.015 %
bias_settled                       85.2 / 82.2 / 74.2        79.2 / 78.2 / 68.2
transfer_error, _corners           2.665 / 7.024 / 6.613 %   2.666 / 6.981 / 6.614 %
step_overshoot                     0.0189 / 0.0226 / 0.0016  0.0004 / 0.0094 / 0.0003
loop_stability (core schematic)    64.42 / 64.63 / 63.55     65.03 / 64.63 / 65.01
=================================  ========================  ========================

The bias lines settle 4 to 6 clocks later, because each extraction adds its own wiring to the channel's estimated loads. The planted fault synapse_cascode_on_vbn, now drawn in ``layout/synapse.py``, failed synapse_error with 177.5 to 334.5 nA, and every other planted fault was caught as before.

Powerdown operating point at slow
   With every block extracted, the powerdown bench at slow found its operating point only through ngspice's transient fallback, after dynamic gmin stepping, true gmin stepping and source stepping had failed, and the run took 490 s (CI of commit d457549), and 1,317 s with the drawn channel (clean-clone CI of commit 3d92f70). In power-down most bias and gate nodes are held only by the small pulls, so the DC solution is poorly conditioned. The deck now solves with KLU, as the other transient decks do, and dynamic gmin stepping then finds the operating point at every corner. Copies of that CI's powerdown decks with ``klu`` added gave supply_na 108.5333 nA at fast against 108.5334 nA, 4.908 against 4.939 nA at typ, and 0.57 against 3.10 nA at slow, with VOUT and READY in power-down within 0.001 mV of the CI's figures, in about 2 minutes a corner run beside other simulations. The slow corner's current was the one read after the fallback, which signoff notes may leave a node unsettled.

Area against the macro
   The blocks as first drawn added up to 51,048 um2, over the macro's 0.05 mm2 before any wiring. The synapse and the bias were redrawn (Synapse layout, Bias layout) to 5,583 and 6,509 um2, and the macro's own notes follow (Drawn macro).

Drawn macro
-----------

``layout/anisig.py`` assembles the macro from the drawn blocks and the routed sequencer and writes three views into ``build/layout``: ``channel.gds`` (the core, the four synapses, the bias, the power gate and the wiring between them), ``anisig.gds`` (the channel, the sequencer block, the top's three gates and the wiring between them) and ``anisig.lef``, the macro's abstract. ``make layout`` builds them after the blocks and the sequencer, with a temporary folder of its own for the kit's PCells.

Floor plan
   The macro is two columns of the synapse's width. The right column holds the bias at the top, mirrored so that its bias lines face the gap between the columns, and synapses 0 to 2 below it. The left column holds the core at the top, turned by 270 degrees so that its pins face the gap, synapse 3 mirrored below it, and a strip at the bottom with the power gate, the sequencer block and the top's clock gate, clamp gate and ready gate in one row of the kit's cells. Blocks stand 1.6 um apart, because the blocks' nBuLay reaches their edges and NBL.b asks 1.5 um. The macro is 215.36 by 228.50 um, 49,210 um2 (anisig.area_um2 in the clean-clone CI of commits 3d92f70 and e7a05c5). The strip is 8 um taller than the power gate, which sets the macro's height (the right column alone needs 223.0 um): the power gate's MIM covers its trunks, so they run on up past it, and every rib off them is taken above the MIM.

Wiring
   Every block keeps its ports on its Metal4 trunks, and the macro joins them over the blocks. A Metal5 rib runs from a Via4 on a trunk to a TopMetal1 spine, and each spine carries one net up and down the macro. On a trunk that runs up and down the rib takes the free height nearest the one asked for, and on the core's trunks, which the turn lays across, it runs at the trunk's own height from the trunk's free end. The core's ribs are therefore laid first. SUM's spine stands in the gap between the columns, and AVSS's spine beside it shields it from the field of spines over the right column, which carries AVDD, VREFS, VBA, PDI, PDB, CLAMP, VDDL and the four bias lines. VBQ runs from the core straight to the bias. Each synapse's SUM rib is taken high on the synapse and its input ribs low, and the inputs run to the macro's edge away from the gap, so no decode line runs beside SUM. The clock reaches only the strip, where CLK, GCLK and the sequencer lie at the bottom of the left column, below synapse 3. VOUT leaves the core by one rib to the left edge. Nothing in the wiring is routed by a tool.

Pins
   =========================================  =============  =================================================
   Pins                                       Edge           Layer
   =========================================  =============  =================================================
   X3 and W3_4 to W3_0, VOUT, TRIM2 to TRIM0  left           Metal5 ribs
   PD                                         left           Metal5 rib
   X0 to X2 and W0 to W2                      right          Metal5 ribs
   IREF                                       top            the bias's Metal4 trunk
   CLK, READY, RST_N                          bottom         Metal4, from the gates and the sequencer
   AVDD, AVSS                                 bottom         their TopMetal1 spines, 1.64 um wide
   =========================================  =============  =================================================

   The abstract gives every pin its shapes and covers every other shape of Metal1 to TopMetal1 with an obstruction, the lower three metals as the whole boxes of the blocks that hold them.

The sequencer's place and pins
   The sequencer block is six rows high (64.80 by 23.52 um, 1,524 um2), so that it fits the strip beside the power gate. Its signal pins stand on its top edge, where Metal4 stubs take them up into the strip's room, and RST_N on its bottom edge, which is the macro's edge. Its VDDL and AVSS straps run the block's height on Metal4, and the macro's ribs take them anywhere along them. The top's three gates are the kit's cells; each pin takes a via stack from Metal1 to a Metal4 stub of its own, and the rails run on past the row's ends to the supply stubs.

Channel on its extraction
   ``signoff/anisig.toml`` lists the drawn channel beside its leaf blocks, so every bench that instantiates ``channel`` (transfer, centre, drift, step, wake, power and powerdown through the macro's netlist) simulates the channel's flat extraction with the wiring between the blocks, and the estimated loads left ``cells/channel.spice`` and ``cells/anisig.spice``, which the macro's lvs compares. A bench that instantiates a leaf block alone (the trim and model benches with the core) still simulates that block's own extraction. The synapse and loop benches join the bias, synapses and power gate to the core themselves, to put an ammeter at SUM or open the buffer's loops, so they keep the estimated loads on the nets that they can reach (``benches/split_loads.spice``); the four bias lines inside ``frontend`` lost theirs, and neither bench's figure (a DC current, the phase of the buffer's loops) depends on them. The transfer bench on the drawn channel gave the README's figures to the digits printed there (transfer_error 2.6655 %, follower margins 379.78 and 286.79 mV at typ, ``signoff sim signoff/anisig.toml transfer --corner typ`` on the first drawing of the channel).

Probes in the flat channel
   signoff names an inner net of a listed cell as the schematic does only where the deck instantiates that cell itself (``v(xchannel.xcore.vb)`` in the transfer bench became ``v(xchannel.xcore_vb)``). The wake bench reaches the bias lines through its own top, and ``v(xanisig.xchannel.xfront.vbn)`` was not renamed, so the run ended with "no such vector". The wake decks now name the bias lines as the flat extraction does (``xfront_vbn``), and the channel's layout labels them, as it labels the core's probed nets, so that the names hold under a planted fault as well. The wake bench at typ, code -60 then gave READY at 128 clocks, wake_settle 0.0210 % and bias_settled 83.16 clocks (``signoff sim signoff/anisig.toml wake --corner typ --at code=-60``).

Macro configuration
   ``signoff/anisig_macro.toml`` (kind analog) runs drc and lvs of the macro against ``cells/anisig.spice`` and of the sequencer block alone against its routed netlist, pex, the abstract's check, two rows and one planted fault. The row macro_transfer runs ``benches/macro.sp`` on the macro's flat extraction at typ: the sequencer starts in the state that a wake leaves, set on each flop's master latch as in the power bench, and the net code steps through -60, 0 and +60, 3 us each. CLK is held low through 1 kOhm, because after READY the clock gate holds the flops' clock high whatever CLK does, and a running CLK made the run 9 minutes long against about 1 minute (the power bench runs CLK after READY). The fault macro_sum_on_vrefs joins every synapse's SUM trunk to the VREFS spine in ``layout/anisig.py``, and lvs catches it.

   ==========================  =====================================================
   Check or row                Result (clean-clone CI of commits 3d92f70, e7a05c5)
   ==========================  =====================================================
   drc                         no violation in the macro or the sequencer block
   lvs                         1,379 devices and 35 ports match; sequencer 562 and 7
   pex                         6,220 fF of wiring in the macro, 388 fF in the sequencer
   lef                         35 pins, size 215.36 by 228.5 um, no metal uncovered
   macro_transfer, typ         2.567 % of AVDD (limit 8), VOUT/AVDD 0.0259, 0.4995 and 0.9719
   macro_sum_on_vrefs          caught by lvs
   ==========================  =====================================================

READY hold bench
   ``benches/ready_hold.sp`` runs the macro's flat extraction with the power gate, the routed sequencer, the clock gate and the output gates on the kit's transistors, from a DC point in power-down through PD's fall to CLAMP's release at the 64th edge (4.25 us). PD falls through 1 kOhm in the middle of the third CLK low phase, CLK runs at 16 MHz through 1 kOhm from the start, RST_N is high, IREF rises with PD's fall in 100 ns, the net code is -60 and VOUT carries the 200 fF cap_cmim. READY carries nothing but its wiring, because a lighter load passes a faster pulse. The bench prints READY's highest level from PD's fall to CLAMP's release (ready_peak_mv), which the project's row ready_held_low holds to 100 mV at typ, slow and fast, the clock at which CLAMP falls, PDL's delay from PD and READYL's highest level from PDL's fall to CLAMP's release (readyl_open_mv), which is what the logic still passes once READY's gate opens. The deck sets no node shunt and takes trtol=1, for the reasons in the next note. A run took 16 to 18 minutes with four simulations on 8 cores, so the bench's time-out is 60 minutes. Its runs at the crossings of the specified ranges are given in Crossings (READY before the 128th edge).

READY high for about 1 ns at the wake
   On the macro's extraction at slow, READY rose to 1.11 V about 5 ns after PD's fall, for about 1 ns, while the clamp still held VOUT at AVSS, and rose again at the 128th edge. A consumer that acts on READY's first rising edge would sample VOUT at 0 V. VDDL comes up through the header in about 7 ns at slow, and while it ramps the READY flop and the sequencer's output buffer put up to 0.62 V on READYL before the reset, which PDL asserts, reaches the flop. The always-on gate gave READY = READYL AND PDB, and PDB rises 2.7 ns after PD's fall, long before VDDL is up. The gate is now the kit's sg13g2_nor2b_1 with PDL on its A input, so READY = READYL AND NOT PDL, as CLAMP's gate already takes PDL: READY stays low until VDDL has passed PDL's trip point with the sequencer held in reset on the way up. In the first drawing the nor2b's A and Y pins, which lie one above the other, shorted READY to PDL (an lvs mismatch), so A's stub now steps 0.6 um aside on Metal2, as the clamp gate's does.

   ==============================  =================  ==================================
   Figure                          READYL AND PDB     READYL AND NOT PDL (typ/slow/fast)
   ==============================  =================  ==================================
   ready_peak_mv                   1112.8 (slow)      0.468 / 0.841 / 0.355
   readyl_open_mv                  87.2 (slow)        5.56 / 5.03 / 6.87
   pdl_delay_ns                    5.43 (slow)        4.30 / 5.68 / 3.56
   clamp_clock                     64                 64 / 64 / 64
   ==============================  =================  ==================================

   The first column comes from ``signoff sim signoff/anisig_macro.toml ready_hold --corner slow`` on commit ca7a1f4 with the bench added, and the second from the same command at the three corners on commit c8187c6. PDL now drives one more gate input and falls 0.25 ns later at slow. From PDL's fall on READYL stays below 7 mV, against 87 mV before, when PDL fell on the tail of READYL's pulse. The margin is small. In a 260 ns copy of the slow run that saved READYL (trtol=1, a 20 ps step limit), READYL's pulse, 0.51 V high there, fell through a tenth of AVDD 5.32 ns after PD's fall and PDL through half of AVDD at 5.68 ns. Both follow VDDL's ramp: the reset reaches the READY flop once VDDL can drive the reset gates, and PDL trips with VDDL at about 0.8 AVDD.

   Three figures of the channel configuration moved with the gate, in the clean-clone CI of commit 048275b against that of e7a05c5. The wake bench's VOUT at READY reads 0.00077, 0.00077 and 0.00070 % of final at typ, slow and fast against 0.021, 0.019 and 0.017 %, powerdown_current 106.0 nA against 108.5 nA, and powerdown_ready at most 0.00076 mV against 0.00460 mV. The likely cause of the first, not confirmed by a probe, is that READY's gate no longer hangs on PDB, the gate line of the channel's power-down switches, so its switching at the 128th edge no longer reaches VOUT through them. Every other figure of the README's first table is the same to its printed digits.

   The earlier benches did not show the pulse. The wake bench runs the sequencer in Icarus, whose READYL is a clean 0 until the count ends, and the control bench gives every node 5 fF (cshunt), which slows the logic on VDDL's ramp. The pulse also depends on where the unpowered logic's nodes start. With rshunt=1e12 ohm the DC point in power-down converges with every node of the logic at 0 V, and a copy of the slow run above with that option gave 1.48 mV before the change. Without it the DC point at slow fails on the floating nodes and ngspice's transient fallback leaves some of them at up to 0.3 V (READYL at 0.25 V and CLAMPL at 0.29 V at slow). Nothing sets those nodes before VDDL rises, so READY must not depend on them, and the bench takes neither shunt. With the default trtol of 7 the whole run stopped with 'timestep too small' at 0.47 us at slow, and 260 ns copies stopped at a CLK or PD edge at typ and fast. With trtol=3 the whole run stopped at 0.66 us at slow, and with trtol=1 every run went through.

CI time with the drawn channel and the routed sequencer
   The clean-clone CI of commit 3d92f70 took 4081 s against 1444 to 2385 s for the design with leaf blocks. The powerdown bench at slow took 1317 s through ngspice's transient fallback, the control bench took 769 to 854 s a corner on the routed netlist and stopped at fast (Control bench on the routed netlist at fast), and the synapse cascode fault reran the synapse bench at three corners one after another (1486 s of faults). After KLU in the powerdown deck and a typ-only row for each of the two long faults, the clean-clone CI of commit e7a05c5 took 2962 s: spec group 1847 s, faults 900 s, with the control bench at 732 to 813 s a corner and the control fault's one rerun at 790 s. The synapse and transfer benches took 498 to 515 s and 403 to 435 s, against 272 to 282 s and 228 to 234 s in the CI of commit 8628cbf; the synapse bench simulates the blocks' own extractions as before, so the drawn channel does not explain its longer runs, and their cause was not looked into (one run's time had spread by at least 40 % on this machine before). The miss is listed in ``signoff/pending`` (ci:time).

Floor plans tried
   (1) The synapses in a two-by-two grid under the core, with the bias beside the core, routed and signed off for drc and lvs with the blocks as first drawn: 294.38 by 215.30 um, 63,379 um2. The bias (152 um wide) set the width. (2) The same grid with the compact synapse (106.88 um wide) left a region of 73.4 um beside the core, too narrow for the compact bias (105.83 um wide) and the strip together; not drawn. (3) The two columns above, 49,210 um2, adopted.

Failures
   * NBL.b between the two synapse columns, and between the core and the bias, with 1.0 um between blocks: the blocks' nBuLay reaches their edges. The blocks now stand 1.6 um apart.
   * M4.b notches where a Via4 landed 0.16 um from one of the block's own Via3 pads on the same trunk. The ribs skip every height within 0.45 um of such a pad.
   * Pin.f_M4 on the core's probe ``vb``, whose trunk is shorter than a pin shape. Probed inner nets take a text only.
   * TM1.b between SUM's spine and the core's MIM island, 1.4 um apart, because the TopMetal1 keepouts were grown by 1 um and not by TopMetal1's 1.64 um space. The keepouts are now grown by the space, and SUM's spine stands 0.4 um right of the gap's middle.
   * No free rib for the core's AVSS to a shield spine on the core's side of SUM: the core's MIM island stands there. AVSS's spine moved to the field's first slot, on SUM's other side.
   * No free rib off the power gate: its MIM covers its trunks, and the strip left only about 2.5 um above it for six ribs while the sequencer's ribs crossed the same heights. The power gate moved to the strip's left end, so no other rib crosses its MIM, and the strip grew by 8 um.
   * An lvs mismatch that shorted PDL and CLAMPL: the clamp gate's A and B pins lie one above the other, and their Metal4 stubs overlapped. A's stub now steps 0.6 um aside on Metal2.
   * M2.d and M3.d under the via stacks on the gates' pins, whose pads fall short of the least area. The stacks' Metal2 and Metal3 are padded.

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
   ngspice node names ignore case, so a source node DCLK and a digital node dclk were one node, and the adc_bridge stayed unknown without any error. The decks keep analog source nodes (``SRC_*``) and digital nodes (``*_logic``) apart.

d_cosim delay and start-up
   d_cosim has a default output delay of 1 ns, as the bridges have, and its outputs are still 0 in the operating point, before Icarus posts any value, so CLAMP was low and VOUT unclamped at the start. The decks set 10 ps delays on every bridge and on d_cosim, start from zero with uic, and begin the power-down checks 100 ns into each run.

A vvp that can't be loaded
   ngspice then prints only a warning about mismatched port counts and exits with 0. The bench treats any error or warning line in an ngspice log as a failed run.

A run folder with capitals
   In a clean-clone CI whose folder came from ``mktemp -d`` (/tmp/ci.r5vR, commit 96d2934), the logic bench failed with "mismatched XSPICE/co-simulator input counts: 3/0" and "/tmp/ci.r5vr/.../anisig_logic.vvp: Unable to open input file". ngspice lowers the case of the string in sim_args, so an absolute path with capitals names a file that does not exist; earlier CI runs used /tmp/ci. The deck now names the image as ./anisig_logic.vvp, since ngspice starts in the run folder, and the bench ran clean in /tmp/LogicCase/Run (0 failures, 0 unknown outputs). The wake bench is not affected, because signoff replaces $ROOT with a link in the run folder.

Sequencer flow
--------------

The sequencer is a placed and routed block of the macro. ``make sequencer`` runs ``rtl/sequencer.sv`` through the stock ORFS flow with the settings in ``flow/orfs/`` (``flow/run_flow.py build/sequencer/orfs --export build/sequencer``), times the routed block at slow and fast, and writes the block's products into ``build/sequencer``. The block has no power ring and no TopMetal stripes. Its own grid (``flow/orfs/pdn.tcl``) joins the rows' Metal1 rails with two pairs of 1 um Metal4 straps, one pair in each half of the core, which run from the die's bottom edge to its top edge and are the VDDL and AVSS pins. Signals are routed on Metal2 to Metal4, so Metal5 and the top metals stay free for the macro's wiring over the block. The signal pins are 0.2 by 0.72 um Metal4 pins (``flow/orfs/pins.tcl``): CLK, PDL, CLAMP and READY on the top edge, where the macro's wiring reaches them from above, and RST_N on the bottom edge, which is the macro's own edge under the block.

The outline is set by two variables in ``flow/orfs/config.mk``: SEQUENCER_ROWS, the number of 3.78 um rows, and SEQUENCER_WIDTH, the core's width in um, which is rounded to the kit's 0.48 um site. The macro's floor plan can change them there or set them for one build (``SEQUENCER_ROWS=6 SEQUENCER_WIDTH=48 make -B sequencer``). The kit's cells draw their rails 0.22 um and their n-wells 0.24 um past their own outline, so the die adds one site at each side and 0.42 um (one Metal1 track) below and above the core, and every shape of the block lies inside the die. The pins need nothing more, since they lie on Metal4 over the top row. The placement density follows the outline's utilisation (PLACE_DENSITY_LB_ADDON of 0.2).

=========  ================================================================
Outline    ``make sequencer`` on commit 9a478d6
=========  ================================================================
Rows       7
Core       55.20 x 26.46 um, 1,460.6 um2, from (0.48, 0.42) um
Die        56.16 x 27.30 um, 1,533.2 um2
Cells      46 cells of 903.6 um2 (61.9 % of the core) and 164 fill cells
=========  ================================================================

The macro's strip beside the power gate was first planned 24.7 um high, so the block was then set to 6 rows of 64 um: die 64.80 by 23.52 um, 1,524 um2, 46 cells at 62.4 % of the core. On it the flow bench gave setup slack 8.834 ns, hold slack 0.1286 ns and no route violation (flow bench in the clean-clone CI of commit 3d92f70). The pins below are those of the 7-row outline, and the macro's script reads the pins of the outline that it is given from the abstract.

Every coordinate below is in um from the die's lower left corner. A signal pin's box runs from y = 26.58 to the top edge at 27.30, and each strap from the bottom edge to the top edge.

======  ======  ==================================  =====
Pin     Layer   x                                   Width
======  ======  ==================================  =====
RST_N   Metal4  4.22 to 4.42                        0.2
PDL     Metal4  6.14 to 6.34                        0.2
CLK     Metal4  49.34 to 49.54                      0.2
CLAMP   Metal4  51.26 to 51.46                      0.2
READY   Metal4  53.18 to 53.38                      0.2
AVSS    Metal4  12.94 to 13.94 and 40.30 to 41.30   1.0
VDDL    Metal4  15.34 to 16.34 and 42.70 to 43.70   1.0
======  ======  ==================================  =====

The pin placer puts the signal pins near the cells they serve, so a new outline or a change of the RTL can move them. The macro's script reads them from the abstract.

=================================  ===================================================================
File in ``build/sequencer``        Contents
=================================  ===================================================================
``sequencer.gds``                  the routed block with the kit's cells merged, moved so that the die's lower left corner is the origin, and in its top cell a pin box (datatype 2) and a text (datatype 25) on the metal of every port
``sequencer.v``                    the routed Verilog, clock and hold buffers included, which the wake bench runs in Icarus
``sequencer.spice``                ``.subckt sequencer CLK RST_N PDL CLAMP READY VDDL AVSS`` on the kit's cells, written from ``sequencer.v``, which the transistor benches simulate
``abstract.json``                  die, core, rows, cell count and area, and every pin shape with its port, direction, use and layer
``orfs/``                          the flow's own run folder (logs, reports, results)
=================================  ===================================================================

``flow/abstract.tcl`` reads the routed database for the abstract, and ``flow/export_block.py`` moves the GDS and the abstract and checks that every pin shape lies on drawn metal of its own layer. The flow's GDS already carries a pin box and a text for each port, at the middle of each strap, and the export adds a pin box and a text at both ends of each strap, so each supply is named at the top edge. The SPICE subcircuit is written by ``flow/spice_netlist.py`` from the routed Verilog, which Yosys reads with the kit's Liberty for the cells' pins. Every escaped name becomes a plain word (a bus bit ``sync[0]`` becomes ``sync_0``), because netgen joins escaped names, and the writer stops where two names would meet, where a cell's input is open and where the port order it is given does not name every port once. Each flop takes its register's name (``xsync_0``, ``xcount_3``, ``xreleased``, ``xready``), so the power bench's .ic lines and the aperture bench's probe of ``sync_0`` need no change. An output left open, such as that of the clock tree's dummy load clkload0, gets a node of its own. Fill cells are left out, since they hold no devices, and LVS agrees.

The flow bench (bench flow of ``signoff/anisig.toml``) runs the same script on the same configuration in its own run folder, so it times the block that ``make sequencer`` builds. The flow's seed is fixed, and ``make sequencer`` and the flow bench gave the same figures to the printed digit. The flow bench now also prints the die and core areas and the utilisation.

=======================  ============================  ==============================
Figure                   100 x 100 um die, d32436d     block outline, 9a478d6
=======================  ============================  ==============================
flow_setup               8.7796 ns                     8.8228 ns
flow_hold                0.1289 ns                     0.1278 ns
flow_routing             0                             0
cells                    46, 903.6 um2                 46, 903.6 um2
die                      10,000 um2                    1,533.2 um2
run time                 1.7 min                       2.1 min (``make sequencer`` 1.7 min)
=======================  ============================  ==============================

The first column is ``make flow`` on commit d32436d, the second ``signoff sim signoff/anisig.toml flow`` on commit 9a478d6, with the machine shared by other work.

The transistor benches and the wake bench simulate the routed netlist, and each was run once at typ on commit 9a478d6 with ``signoff sim signoff/anisig.toml BENCH --corner typ`` (the wake bench with ``--at code=0``), one bench at a time on a machine shared with other work:

=====================  ==========================================  ===================
Bench at typ           Figures                                     Wall time
=====================  ==========================================  ===================
control                ready_clocks 128, clamp_clock 64,           16 min 13 s
                       clamp_glitch_ns 0, vddl_min_v 0.7770 V,
                       vddl_count_min_v 0.9646 V
power                  ready_min_frac 1.000 (power_ready_held),    2 min 56 s
                       clamp_max_frac 8.6e-7
                       (power_clamp_released), 32.92 uW
wake, code 0           ready_clocks 128, settle_error_pct          3 min 52 s
                       0.0019 %, bias_settle_clock 68.20,
                       16,217 Newton iterations
=====================  ==========================================  ===================

Every row of the three benches was met at typ: control_ready, control_clamp, power_ready_held, power_clamp_released, active_power, wake_ready, wake_settle, wake_settle_margin and bias_settled. The power bench's .ic lines reach the flops by their register names, as before. The slow and fast corners and the other codes were not run.

The planted fault sequencer_ready_at_127_control was tried by hand in an export of commit 9a478d6 with ``tests/faults/sequencer_ready_at_127.patch`` applied. ``make -B sequencer`` there reran the flow (1.8 min, 47 cells) at the same time as ``make -B sequencer`` in a clean export, which wrote a GDS, Verilog, SPICE and abstract identical to those of the worktree. ``signoff sim signoff/anisig.toml control --corner typ`` in the patched export gave ready_clocks = 127, so control_ready was missed, and clamp_clock = 64 (13 min 55 s). That run also printed clamp_glitch_ns = 0.2184: CLAMP dipped for 0.22 ns at PDL's fall, where the clean netlist gave 0 at typ. No row binds clamp_glitch_ns, and the clean netlist was not run at slow and fast. The whole faults check of signoff was not run.

Smallest outline
   Outlines were tried with ``SEQUENCER_ROWS=R SEQUENCER_WIDTH=W python3 flow/run_flow.py build/outline/rRwW --cores 1`` on the code of commit 9a478d6. Down to 96.5 % utilisation every outline met all three flow rows (setup slack 8.80 to 8.85 ns, hold slack 0.125 to 0.132 ns, no route violation). Above 97.5 %, the detailed placement after the clock tree found no site for one flop (DPL-0036) and the flow stopped. The smallest outline that met the rows is 7 rows of 35.04 um (982.8 um2 of die), where the router took 12 iterations and 3 minutes to clear its last violation. Its GDS and SPICE, written by the same export, passed drc and lvs alone (the scratch configuration below). The macro's floor plan sets 6 rows of 64 um (Drawn macro), which leaves room for a change of the RTL and the clock tree.

   ====  ==========  =========  ===========  =========  =========================
   Rows  Core width  Core       Utilisation  Die        Result
   ====  ==========  =========  ===========  =========  =========================
   7     55.20 um    1,460.6    61.9 %       1,533.2    met
   6     48.00 um    1,088.6    83.0 %       1,151.5    met
   7     39.84 um    1,054.2    85.7 %       1,113.8    met
   6     44.16 um    1,001.5    90.2 %       1,061.2    met
   6     43.20 um    979.8      92.2 %       1,038.6    met
   6     42.24 um    958.0      94.3 %       1,016.1    met
   6     41.28 um    936.2      96.5 %       993.5      met, drc and lvs clean
   7     35.04 um    927.2      97.5 %       982.8      met, drc and lvs clean
   5     48.96 um    925.3      97.7 %                  DPL-0036 after the clock tree
   6     40.32 um    914.5      98.8 %                  DPL-0036 after the clock tree
   7     34.56 um    914.5      98.8 %                  DPL-0036 after the clock tree
   ====  ==========  =========  ===========  =========  =========================

   Areas are in um2.

DRC and LVS of the block alone
   The routed block was checked alone with a scratch configuration outside ``signoff/`` that was not committed: kind analog, the kit and corners of ``signoff/include/blocks.toml``, ``[library]`` cells = ["sequencer"], layout ``build/sequencer/sequencer.gds`` and schematic ``build/sequencer/sequencer.spice``. ``signoff run`` of it with ``--only drc,lvs`` on commit 9a478d6 passed both: drc in 17 s (density and antenna rules not run), and lvs in 3 s, where netgen matched 569 devices and 288 nets uniquely. With READY and CLAMP exchanged at the output buffers in a copy of the SPICE, lvs failed on those buffers' devices.

Control bench slower on the routed netlist
   The control run at typ took 16 min 13 s on the routed netlist. Two copies of its typ deck with ``rusage`` added, one with the routed netlist of commit 9a478d6 and one with the Yosys netlist of commit d32436d, were run side by side by ngspice in the same way. The routed netlist took 116,353 Newton iterations over 30,839 time points (1,038 s) against 90,995 over 23,796 (758 s), and both counted READY at 128 and CLAMP at 64. The clock tree (three buf_2 and a dummy load), the port buffers and the hold delay cell switch with every clock, so a control run costs about 37 % more. Nothing was changed, because these cells are the block as routed. Scaled from the 268 to 272 s of the clean-clone CI of commit eeafa86, a control run would take about 6 minutes a corner, and the planted fault sequencer_ready_at_127_control, whose three corners ran one after another, about 19 minutes (an estimate). The fault now fails a project row of the control bench at typ alone (control_ready_typ), so it reruns the bench once.

Power grid on a 40 um core
   With a 40 by 40 um core in an 80 um die, the platform's power grid stopped with PDN-0185 ("Insufficient width (39.84 um) to add straps on layer TopMetal1"), because it draws 2.2 um TopMetal1 and TopMetal2 stripes at a 75.6 um pitch, 13.6 um from the core's edge, inside a ring 17.5 um out. The die was then 100 by 100 um, eleven times the cells' area, and the routed design was not what the benches simulated. The block now has a grid of its own on Metal1 and Metal4 with no ring, and the die is 1,533 um2.

A row lost to the core's origin
   The first block outline put the core 0.42 um above the die's origin, so that the bottom rail would lie inside the die. OpenROAD snapped the core's lower left corner to (0, 3.78) um (IFP-0028) and made six rows, because rows start a whole row height from the origin. The core now starts at 3.78 um and the die at 3.36 um, and the export moves the products so that the die starts at the origin.

Cell shapes past the die
   With the core at the die's left and right edges, the n-wells and p+ implants of the kit's cells reached up to 0.24 um past both sides of the die, so the outline that the macro would read did not hold the block. The die now adds one site at each side.

The Yosys netlist's writer on the routed netlist
   The SPICE writer of the Yosys netlist stopped on the routed netlist at the clock tree's dummy load ("cell clkload0 (sg13g2_inv_1) leaves pin Y unconnected"). Without that cell it wrote the ports in the routed module's order (CLAMP CLK PDL READY RST_N, so every bench would have driven the wrong pins) and named each flop after the net it drives, which the port buffers rename: READY's flop became xnet4, and ``sync[0]`` became ``sync_0_``, which the power and aperture benches do not name. The writer now takes the port order from the Makefile, names a flop after its register and gives an open output its own node.

PD aperture
-----------

The aperture bench (``benches/aperture.sp``, run by ``make aperture`` from ``benches/datasheet.toml``, outside CI) is the wake bench cut down to three clocks: PD falls a time lead before the third rising CLK edge, both at their 50 % points, and the bench prints the edge, counted from PD's fall, at which the first synchroniser flop sets, and PDL's delay from PD. The DC point is taken with PD high, so VDDL starts discharged, as after a long power-down. The first version ran to the ninth edge and took 5 minutes a run, and the three-clock version takes 75 to 150 s. The bench runs the whole macro: the drawn channel's extraction, and the routed sequencer, the clock gate and the output gates on the kit's transistors. The figures come from ``make aperture`` on commit 048275b, leads of 3 to 6.5 ns in steps of 0.5 ns:

======  ===============  ====================  ===============
Corner  PDL after PD     First edge counted    Edge lost
======  ===============  ====================  ===============
typ     3.28 ns          4.5 to 6.5 ns         3 to 4 ns
slow    4.18 ns          6 and 6.5 ns          3 to 5.5 ns
fast    3.06 ns          3.5 to 6.5 ns         3 ns
======  ===============  ====================  ===============

The first runs of the bench (commit 55d7cac, the core extracted and every other block on its schematic) gave the same aperture at each corner, with PDL 3.38, 4.70 and 2.87 ns after PD. The aperture is 1 to 2 ns longer than PDL's delay, which is the reset gate and the flops' recovery time. The wake bench drops PD 15.6 ns ahead of an edge, well outside it at every corner.

A lead that signoff did not see
   The first sweep stopped with "the deck of bench aperture never uses {lead}", although the deck set ``.param pd_fall={3 * period - lead}``. signoff reads a parameter's use from the text after the equals sign up to the first space, so it saw only ``{3``. The expression is now written without spaces, ``{3*period-lead}``.
