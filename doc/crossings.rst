Crossings
=========

The signoff corners (typ, slow and fast) move process, supply, temperature and passives together. The specification's ranges also allow crossings of them, and each block's shortest bench has been run once at six of these, outside CI. The transfer bench covers the neuron and the buffer's swing, the loop bench the buffer's two loops, the powerdown bench the power gate and every power-down path, and the synapse bench the bias block and the synapse array.

You can repeat the run with ``make crossings``, which runs ``signoff sim benches/crossings.toml transfer loop powerdown synapse --corner ss_hot_low,ff_hot_low,ff_cold_high,ss_cold_high,tt_passives_wcs,tt_passives_bcs --out build/crossings -j 2``. The configuration includes ``signoff/anisig.toml``, so the benches, cells and rows are those of CI, and it is kept out of ``signoff/`` so that CI does not run it. The target ends with an error whenever signoff reports a missed row, as it does now.

Corners
-------

Passives are typical in the four transistor crossings.

===============  =======  ======  ===========  ==========
Corner           Process  Supply  Temperature  Passives
===============  =======  ======  ===========  ==========
ss_hot_low       ss       1.08 V  85 C         typical
ff_hot_low       ff       1.08 V  85 C         typical
ff_cold_high     ff       1.32 V  -40 C        typical
ss_cold_high     ss       1.32 V  -40 C        typical
tt_passives_wcs  tt       1.2 V   27 C         res and cap wcs
tt_passives_bcs  tt       1.2 V   27 C         res and cap bcs
===============  =======  ======  ===========  ==========

Results
-------

Every figure below comes from the one run of ``make crossings`` on the schematic, with the cells of commit e59e372 (M4 and M6 as two 1.125 um / 30 um fingers). Where a bench prints a figure for each code, the table gives the worst of them.

============================  ==========  ==========  ============  ============  ===============  ===============
Figure                        ss_hot_low  ff_hot_low  ff_cold_high  ss_cold_high  tt_passives_wcs  tt_passives_bcs
============================  ==========  ==========  ============  ============  ===============  ===============
transfer.max_error_pct        5.345       6.435       9.33          6.134         8.613            5.523
transfer.min_step_mv          0.4849      0.8133      1.725         0.6535        0.6905           0.9327
transfer.vout_high_frac       0.9707      0.9541      0.9325        0.965         0.9645           0.9566
transfer.vout_low_frac        0.02565     0.04397     0.06024       0.02505       0.02958          0.03674
transfer.vb_frac              0.4884      0.5223      0.5057        0.4853        0.4994           0.4994
transfer.settle_mv            0.1862      0.05197     0.001         0.1757        0.119            0.09049
transfer.nfollower_margin_mv  317         412.9       437.6         341.8         379.9            380.2
transfer.pfollower_margin_mv  247.6       354.8       323.9         223.9         286.8            286.4
loop.phase_margin_deg         66.51       67.38       64.14         64.94         66.68            63.31
loop.loop_gain_db             25.39       24.24       29.65         29.9          27.24            27.24
synapse.max_error_na          5.549       32.1        22.1          15.2          16.34            19.36
synapse.split_error_na        3.898       9.182       5.24          4.67          6.017            5.696
synapse.sum_shift_mv          7.51        6.843       3.184         3.376         5.206            5.205
powerdown.supply_na           7.804       87.6        11.75         1.484         5.474            5.466
powerdown.vout_mv             0.001       0.0061      0.00025       3.1e-05       0.00017          0.00018
powerdown.ready_mv            0.00011     0.0047      7.4e-05       1.3e-05       7.2e-05          7.2e-05
============================  ==========  ==========  ============  ============  ===============  ===============

Every row that binds at every corner is met at every crossing: monotonic, swing_high, swing_low, synapse_error, powerdown_clamp, powerdown_ready, loop_stability and the project's two follower margins. The smallest margins are a phase margin of 63.3 degrees (tt_passives_bcs), a PMOS follower margin of 223.9 mV (ss_cold_high) and a synapse error of 32.1 nA (ff_hot_low). powerdown_current binds at ff, 1.32 V, 85 C only, and no crossing comes near it (87.6 nA at ff_hot_low against 200 nA).

Transfer error
--------------

transfer_error binds at typical only (8 % of AVDD, stretch 5 %), and the run prints it at every crossing. It is missed at two of them:

* tt_passives_wcs, 8.61 %. The transistors are typical here, so this case is listed in ``signoff/pending``. The slope resistors take the kit's wcs sheet resistance (1700 ohm against 1360 ohm typical), and the centre slope of VOUT follows them. With bcs passives the error is 5.52 %, and with typical passives 4.72 % (the design notes, Centre offset). It has not been mended. A mend needs a slope that depends less on the absolute resistance of rhigh, for example the kit's rppd, whose sheet resistance moves by 10 % between wcs and bcs against 25 % for rhigh, or a trim. Either changes the neuron's resistors, their layout and the knees, so it is left to a change of its own.
* ff_cold_high, 9.33 %. No transfer row binds at this corner, because the specification holds the error at typical only.

The stretch row (5 %) is missed at every crossing, between 5.35 % and 9.33 %.

Not run
-------

The wake, power, centre and drift benches were not run at the crossings. The wake bench takes about 10 minutes a run at each of three codes.
