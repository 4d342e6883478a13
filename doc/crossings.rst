Crossings
=========

The signoff corners (typ, slow and fast) move process, supply, temperature and passives together. The specification's ranges also allow crossings of them, and each block's shortest bench has been run at eight of these, outside CI. The transfer bench covers the neuron and the buffer's swing, the loop bench the buffer's two loops, the powerdown bench the power gate and every power-down path, the synapse bench the bias block and the synapse array, and the wake bench the wake-up at codes +60, 0 and -60.

You can repeat the runs with ``make crossings``, which runs the five benches at the eight crossings at the untrimmed code (TRIM = 011), and ``make crossings_trimmed``, which runs the transfer, loop, powerdown and wake benches at each crossing at the trim code that the datasheet sets for its process (4 for tt, 2 for ss and 6 for ff, from ``make trim_table``). The configuration, ``benches/crossings.toml``, includes ``signoff/anisig.toml`` and the crossings of ``benches/crossing_corners.toml``, so the benches, cells and rows are those of CI, and it is kept out of ``signoff/`` so that CI does not run it. Each target ends with an error whenever signoff reports a missed row.

Corners
-------

Passives are typical in the first four transistor crossings. The last two corners of the cube of ss and ff at both supplies and temperatures, ff_cold_low and ss_hot_high, take their process's passives as slow and fast do, because ff at -40 C and 1.08 V with bcs passives is where the wake's tail at code -60 was found.

===============  =======  ======  ===========  ==========
Corner           Process  Supply  Temperature  Passives
===============  =======  ======  ===========  ==========
ss_hot_low       ss       1.08 V  85 C         typical
ff_hot_low       ff       1.08 V  85 C         typical
ff_cold_high     ff       1.32 V  -40 C        typical
ss_cold_high     ss       1.32 V  -40 C        typical
ff_cold_low      ff       1.08 V  -40 C        bcs
ss_hot_high      ss       1.32 V  85 C         wcs
tt_passives_wcs  tt       1.2 V   27 C         res and cap wcs
tt_passives_bcs  tt       1.2 V   27 C         res and cap bcs
===============  =======  ======  ===========  ==========

With slow and fast, the eight corners of the cube are slow, fast, ss_hot_low, ff_hot_low, ff_cold_high, ss_cold_high, ff_cold_low and ss_hot_high. The wake bench runs at code -60 at each of them (Wake at code -60).

Results
-------

The figures below come from ``make crossings CROSSING_JOBS=4`` and ``make crossings_trimmed CROSSING_JOBS=3`` on commit f9718ba, with the rppd slope resistors, the slope trim and the divider's gap, and the core simulated from its extraction (the loop bench builds the core from its schematic blocks). Where a bench prints a figure for each code, the table gives the worst of them. The two runs took about 37 minutes side by side on seven cores.

At the untrimmed code (TRIM = 011):

========================  ==========  ==========  ============  ============  ===========  ===========  ===============  ===============
Figure                    ss_hot_low  ff_hot_low  ff_cold_high  ss_cold_high  ff_cold_low  ss_hot_high  tt_passives_wcs  tt_passives_bcs
========================  ==========  ==========  ============  ============  ===========  ===========  ===============  ===============
transfer error, %         3.336       3.322       4.359         4.346         2.410        2.846        2.958            4.057
smallest step, mV         0.4437      0.5468      0.5948        0.4850        0.4227       0.6005       0.4638           0.5822
VOUT/AVDD at +60          0.9719      0.9662      0.9716        0.9765        0.9740       0.9704       0.9740           0.9692
VOUT/AVDD at -60          0.0284      0.0330      0.0237        0.0213        0.0229       0.0283       0.0240           0.0282
follower_margin_n, mV     316.6       412.6       437.4         341.6         311.8        442.0        379.6            380.0
follower_margin_p, mV     247.8       354.9       324.0         224.1         213.9        359.1        286.9            286.6
synapse_error, nA         5.548       32.101      22.095        15.196        10.389       22.598       16.337           19.360
phase margin, degrees     66.465      67.338      64.139        64.396        62.193       67.385       66.661           63.291
cascode_tracking, mV      1.313       2.154       0.8869        1.190         0.9857       1.193        1.176            1.159
powerdown_current, nA     7.791       90.965      11.132        1.406         5.322        10.044       5.271            5.268
powerdown_clamp, mV       0.0019      0.0068      0.00094       0.00069       0.00087      0.0019       0.00082          0.00087
wake_ready, clocks        128.0       128.0       128.0         128.0         128.0        128.0        128.0            128.0
wake_settle, %            0.0149      0.0168      0.0229        0.0198        0.0216       0.0168       0.0197           0.0180
bias_settled, clock       76.202      68.202      75.162        80.202        67.162       84.202       81.162           76.202
========================  ==========  ==========  ============  ============  ===========  ===========  ===============  ===============

At the datasheet's code for each process (tt 4, ss 2, ff 6; the synapse bench does not depend on the trim and was not run again):

========================  ==========  ==========  ============  ============  ===========  ===========  ===============  ===============
Figure                    ss_hot_low  ff_hot_low  ff_cold_high  ss_cold_high  ff_cold_low  ss_hot_high  tt_passives_wcs  tt_passives_bcs
========================  ==========  ==========  ============  ============  ===========  ===========  ===============  ===============
transfer error, %         2.900       6.222       2.826         6.017         5.174        3.311        4.556            2.804
smallest step, mV         0.4762      0.4736      0.4994        0.5304        0.3527       0.6461       0.4361           0.5410
VOUT/AVDD at +60          0.9704      0.9697      0.9748        0.9750        0.9771       0.9688       0.9751           0.9707
VOUT/AVDD at -60          0.0300      0.0297      0.0210        0.0227        0.0200       0.0299       0.0229           0.0268
follower_margin_n, mV     316.6       412.6       437.4         341.6         311.8        442.0        379.6            380.0
follower_margin_p, mV     247.8       354.9       324.0         224.1         213.9        359.1        286.9            286.6
phase margin, degrees     66.465      67.338      64.139        64.399        62.193       67.385       66.661           63.291
cascode_tracking, mV      1.303       2.157       0.9017        1.185         1.002        1.184        1.184            1.166
powerdown_current, nA     7.787       90.968      11.139        1.416         5.323        10.047       5.294            5.291
powerdown_clamp, mV       0.0019      0.0068      0.00093       0.00069       0.00087      0.0019       0.00081          0.00087
wake_ready, clocks        128.0       128.0       128.0         128.0         128.0        128.0        128.0            128.0
wake_settle, %            0.0141      0.0187      0.0258        0.0186        0.0245       0.0159       0.0207           0.0189
bias_settled, clock       76.202      68.202      75.162        80.202        67.162       84.202       81.162           76.202
========================  ==========  ==========  ============  ============  ===========  ===========  ===============  ===============

Every row that binds at every corner is met at every crossing at both codes: monotonic, swing_high, swing_low, synapse_error, powerdown_clamp, powerdown_ready, loop_stability, wake_ready, wake_settle and the project's rows (follower margins, cascode_tracking, bias_settled, wake_settle_margin). The transfer error at the untrimmed code is at most 4.36 % (ff_cold_high), within the 8 % that the transfer is held to at every crossing and within the 5 % stretch. At the datasheet's codes it is at most 6.22 % (ff_hot_low) and 6.02 % (ss_cold_high), which miss the 5 % stretch. These crossings take typical passives, while the datasheet's codes for ss and ff were found with wcs and bcs passives, so there the code overcorrects. A part's own code, set at 27 C and 1.2 V, follows its own passives.

The wake settles within 0.026 % of final at every crossing and code, and every bias line is within 0.1 % of its final value by clock 85.

Earlier runs
------------

The sections below record the runs before the slope trim, with rhigh slope resistors and the divider not split.

Untrimmed rhigh slope
~~~~~~~~~~~~~~~~~~~~~

Every figure below comes from one run of the crossings configuration on commit 7e6d5c0, with the core simulated from its extraction and every other block from its schematic (``signoff sim benches/crossings.toml transfer loop powerdown synapse --corner ss_hot_low,ff_hot_low,ff_cold_high,ss_cold_high,tt_passives_wcs,tt_passives_bcs --out build/crossings -j 6``, the command of ``make crossings`` on six cores). Where a bench prints a figure for each code, the table gives the worst of them. The loop figures cover both of the buffer's loops, and cascode_offset_mv is OUTB - DNB where the bench opens the cascode regulator (codes -5, 0 and +60). A first run on commit e59e372, with the core's schematic, the regulator pair before its resize and a loop bench that opened only the main loop, is replaced by this one.

============================  ==========  ==========  ============  ============  ===============  ===============
Figure                        ss_hot_low  ff_hot_low  ff_cold_high  ss_cold_high  tt_passives_wcs  tt_passives_bcs
============================  ==========  ==========  ============  ============  ===============  ===============
transfer.max_error_pct        5.348       6.434       9.328         6.137         8.616            5.522
transfer.min_step_mv          0.484       0.8117      1.724         0.6535        0.6885           0.9305
transfer.vout_high_frac       0.9707      0.9542      0.9327        0.9651        0.9646           0.9567
transfer.vout_low_frac        0.02562     0.04391     0.06027       0.02504       0.02955          0.03671
transfer.vb_frac              0.4884      0.5223      0.5057        0.4853        0.4994           0.4994
transfer.settle_mv            0.2082      0.05417     0.009449      0.1671        0.1054           0.08146
transfer.nfollower_margin_mv  317         412.9       437.6         341.8         379.9            380.2
transfer.pfollower_margin_mv  247.6       354.8       323.9         223.9         286.8            286.4
loop.phase_margin_deg         66.51       67.38       64.14         64.03         66.68            63.31
loop.loop_gain_db             25.39       24.24       29.65         29.9          27.24            27.24
loop.cascode_offset_mv        6.605       28.86       1.046         0.534         3.25             3.244
synapse.max_error_na          5.549       32.1        22.1          15.2          16.34            19.36
synapse.split_error_na        3.967       9.183       5.356         4.787         6.226            5.728
synapse.sum_shift_mv          7.509       6.828       3.181         3.376         5.204            5.203
powerdown.supply_na           7.544       86.29       10.83         1.369         5.133            5.131
powerdown.vout_mv             0.001417    0.006433    0.0005786     0.0003806     0.0004734        0.0005113
powerdown.ready_mv            0.0001136   0.004722    7.497e-05     1.271e-05     7.223e-05        7.226e-05
============================  ==========  ==========  ============  ============  ===============  ===============

Every row that binds at every corner is met at every crossing: monotonic, swing_high, swing_low, synapse_error, powerdown_clamp, powerdown_ready, loop_stability and the project's two follower margins. The smallest margins are a phase margin of 63.3 degrees (tt_passives_bcs), a PMOS follower margin of 223.9 mV (ss_cold_high) and a synapse error of 32.1 nA (ff_hot_low). powerdown_current binds at ff, 1.32 V, 85 C only, and no crossing comes near it (86.3 nA at ff_hot_low against 200 nA). The project's row cascode_tracking is missed at the two hot crossings, and transfer_error at two crossings, as the next sections say.

Transfer error
~~~~~~~~~~~~~~

transfer_error binds at typical only (8 % of AVDD, stretch 5 %), and the run prints it at every crossing. In the run above it was missed at two of them:

* tt_passives_wcs, 8.62 %. The transistors are typical here. The slope resistors take the kit's wcs sheet resistance (1700 ohm against 1360 ohm typical), and the centre slope of VOUT follows them. With bcs passives the error was 5.52 %.
* ff_cold_high, 9.33 %. No transfer row binds at this corner, because the specification holds the error at typical only.

The slope resistors were then shortened from 111 to 100 um, which gives about the same error with wcs and bcs passives (design notes, Transfer error with wcs passives). The transfer bench was run again at every crossing and at typ on commit d5986d4 (``signoff sim benches/crossings.toml transfer --corner ...`` with the core extracted, in two runs), and every other bench was left as above:

============================  ==========  ==========  ============  ============  ===============  ===============  =======
Figure                        ss_hot_low  ff_hot_low  ff_cold_high  ss_cold_high  tt_passives_wcs  tt_passives_bcs  typ
============================  ==========  ==========  ============  ============  ===============  ===============  =======
transfer.max_error_pct        3.273       7.217       9.736         4.173         6.870            6.619            4.387
transfer.min_step_mv          0.5214      0.8616      1.774         0.7001        0.7236           1.011            0.8204
transfer.vout_high_frac       0.9690      0.9522      0.9306        0.9637        0.9634           0.9543           0.9602
transfer.vout_low_frac        0.02734     0.04570     0.06333       0.02622       0.03068          0.03883          0.03361
============================  ==========  ==========  ============  ============  ===============  ===============  =======

With the shorter resistors the transfer error at tt is 6.87 % with wcs passives and 6.62 % with bcs passives, so the case with wcs passives is met. The error is 9.74 % at ff_cold_high, where no transfer row binds. The stretch row (5 %) is met at typ and at the two slow crossings and missed at the other four.

Cascode regulator
~~~~~~~~~~~~~~~~~

In the run above, cascode_tracking (at most 5 mV) was missed at ss_hot_low (6.6 mV) and ff_hot_low (28.9 mV), both at code +60. As at the fast corner, the output cascodes carried little current when VOUT is high, and GC would have had to fall below where XMGL2 stays saturated. At ff_hot_low, code +60, the regulator's DC loop gain was -0.2 dB, so the bench printed no margin there.

Each half of the class-AB stage now carries a minimum current (design notes, Class-AB stage's idle half). The loop bench at the two hot crossings on commit 886b01e (``signoff sim benches/crossings.toml loop --corner ss_hot_low,ff_hot_low``) gave 1.32 and 2.14 mV, with smallest phase margins of 66.46 and 67.34 degrees, so the row is met there. The other crossings were not run again with the loop bench.

Wake at code -60
~~~~~~~~~~~~~~~~

At code -60 VOUT is about 20 to 150 mV, so 1 % of its final value is a fraction of a millivolt, and the idle upper half of the class-AB stage once left a tail there (1.69 % at ff, -40 C, 1.08 V with bcs passives, before the minimum current of each half). You can repeat the run with ``make wake_cube``, which runs the mixed-signal wake bench at code -60 at the eight corners of the cube. The figures below come from ``signoff sim benches/crossings.toml wake --corner slow,fast,ss_hot_low,ff_hot_low,ff_cold_high,ss_cold_high,ff_cold_low,ss_hot_high --at code=-60 --out build/wake_cube -j 3`` on commit 950e045, with the core simulated from its extraction.

============  ============  =================  ==================  ============  ===========  ==========
Corner        ready_clocks  settle_error_pct   vout_final          drift, %      bias settle  iterations
============  ============  =================  ==================  ============  ===========  ==========
slow          128           0.1230             18.181 mV           0.0000055     82.2         19,178
fast          128           0.0225             150.00 mV           0.0000150     70.2         15,730
ss_hot_low    128           0.0681             35.520 mV           0.0000081     79.2         14,964
ff_hot_low    128           0.0497             54.565 mV           0.0000076     69.2         14,944
ff_cold_high  128           0.0374             86.339 mV           0.0000023     78.2         16,009
ss_cold_high  128           0.0818             37.690 mV           0.0000246     84.2         27,213
ff_cold_low   128           0.0786             35.385 mV           0.0000035     70.2         15,301
ss_hot_high   128           0.0558             53.977 mV           0.0000316     87.2         16,122
============  ============  =================  ==================  ============  ===========  ==========

Every corner of the cube is within 1 % of final at READY (at most 0.123 %, at slow) and within the 0.5 % of the project's row wake_settle_margin, the final value moves by at most 0.00003 % over the last 2 us of the run, and every bias line is within 0.1 % of its final value by clock 88. ss_cold_high takes 27,213 Newton iterations, more than any corner that CI runs.

READY before the 128th edge
~~~~~~~~~~~~~~~~~~~~~~~~~~~

The READY hold bench runs the whole macro's extraction with the logic on transistors and no node shunt, from power-down to the clamp's release (design notes, READY hold bench). You can repeat the run with ``make ready_crossings``, whose configuration, ``benches/crossings_macro.toml``, includes ``signoff/anisig_macro.toml`` and the crossings of ``benches/crossing_corners.toml``. The figures below come from ``make ready_crossings CROSSING_JOBS=4`` on commit 048275b.

===============  ============  ==============  =============  ============
Corner           ready_peak    readyl_open     PDL after PD   clamp_clock
===============  ============  ==============  =============  ============
ss_hot_low       0.567 mV      5.35 mV         6.66 ns        64
ff_hot_low       0.282 mV      6.12 mV         4.70 ns        64
ff_cold_high     0.384 mV      6.19 mV         2.86 ns        64
ss_cold_high     none          none            none           none
ff_cold_low      0.645 mV      5.59 mV         3.81 ns        64
ss_hot_high      0.324 mV      5.91 mV         4.83 ns        64
tt_passives_wcs  0.482 mV      5.56 mV         4.36 ns        64
tt_passives_bcs  0.471 mV      5.55 mV         4.24 ns        64
===============  ============  ==============  =============  ============

READY stays below 0.65 mV until the clamp's release wherever the bench ran, against the 100 mV of the project's row ready_held_low. At ss_cold_high the DC point in power-down failed: gmin stepping, source stepping and ngspice's transient fallback all stopped on the unpowered logic's floating nodes, so the bench gave no figure. A copy of that run with rshunt=1e15 ohm (1 fA at 1 V), whose DC point converged by gmin stepping, gave ready_peak 0.673 mV, readyl_open 5.29 mV, PDL 3.85 ns after PD and CLAMP at 64. The same option on a copy of the slow run from before READY's gate took PDL still gave the pulse (1112.0 mV), because the DC point there still came from the transient fallback. The committed bench keeps no shunt, and the row has no figure of its own at ss_cold_high.

Not run
-------

The power, step, centre, drift, control and model benches were not run at the crossings. The trim bench runs at the signoff corners in CI and over nine points of supply and temperature at each process corner in ``make trim_table`` (datasheet, Slope trim).
