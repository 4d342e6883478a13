Core model
==========

The core (buffer, neuron and divider) has a Verilog-A model, ``model/anisig.va``, that OpenVAF compiles into ``build/model/anisig.osdi`` (``make model``). The module ``anisig_core`` holds SUM at a fixed fraction of AVDD, maps the current drawn out of SUM to VOUT through a static transfer, and lets VOUT follow with one pole. It is continuous-time only, so ngspice can run it in a DC sweep as well as in a transient around the sequencer.

Ports
-----

=====  ======================================================================
Port   Function
=====  ======================================================================
SUM    summing node, held at sum_frac * AVDD through r_sum; Isum is the current drawn out of it
VOUT   output, through r_out from the settled transfer
CLAMP  high pulls VOUT to AVSS, as the neuron's clamp does
AVDD   supply
AVSS   ground
=====  ======================================================================

Static transfer
---------------

A straight line ``line = 0.5 + slope * (Isum - centre)`` runs through the centre. Above knee_high the curve approaches level_high exponentially, and below knee_low it approaches level_low, each bend with the slope of the line at its knee. VOUT is AVDD times the result. The levels are free because the transistors flatten out well inside the rails (0.915 AVDD is the fitted upper level at fast).

===========  ====  ================================================  ==========
Parameter    Unit  Meaning                                           Default
===========  ====  ================================================  ==========
centre       A     Isum at VOUT = AVDD/2                             -3.48 nA
slope        1/A   d(VOUT/AVDD)/dIsum between the knees              0.3016 /uA
knee_high          VOUT/AVDD where the upper bend starts (0.5 to 1)  0.653
knee_low           VOUT/AVDD where the lower bend starts (0 to 0.5)  0.430
level_high         VOUT/AVDD that the upper bend approaches          0.953
level_low          VOUT/AVDD that the lower bend approaches          0.0188
tau          s     VOUT pole                                         525 ns
sum_frac           SUM as a fraction of AVDD                         0.449
r_sum        Ohm   input resistance at SUM                           1 k
r_out        Ohm   output resistance at VOUT                         1 k
clamp_width  V     smoothing of the CLAMP threshold at AVDD/2        20 mV
===========  ====  ================================================  ==========

The defaults are the fit of the model bench at typ (see below). r_sum, r_out and clamp_width are not fitted. knee_high must stay below level_high, and knee_low above level_low, which the fit keeps but the Verilog-A ranges can't express.

Fit and model bench
-------------------

The model bench (``benches/model.py``, bench ``model`` of ``signoff/anisig.toml``) runs at each corner on the extracted core, with the bias and power gate cells from their schematics, biased as in the core bench. It sweeps Isum from -6 to +6 uA in 121 steps, fits the model with ``model/fit.py``, runs the compiled model over the same currents in ngspice and prints max_deviation_pct, the largest \|VOUT(model) - VOUT(transistors)\| in % of AVDD. Everything it writes stays in its run folder: the sweep (``core_sweep.csv``), the fitted parameters (``fit.json``) and the decks.

The fit takes the centre as the interpolated crossing of AVDD/2 of the sweep, so the model holds the transistors' centre exactly. slope, the knees and the levels then come from a Nelder-Mead search that minimises the largest deviation over the sweep, with a fixed iteration count, so a run repeats. A sweep that never crosses AVDD/2 has its centre fitted with the rest, beyond the end of the sweep. sum_frac is V(SUM)/AVDD at Isum = 0. tau is the time from CLAMP's mid-point to VOUT at 1 - 1/e of its final level, in a 3 us transient at Isum = 0 with CLAMP falling at 100 ns.

You run one corner with::

    signoff sim signoff/anisig.toml model --corner typ --out build/model_typ -j 2

The figures below come from that command at each corner on commit be2739e.

=======================  =========  =========  =========
Figure                   typ        slow       fast
=======================  =========  =========  =========
max_deviation_pct        1.009      0.928      1.227
centre_na                -3.48      3.41       -12.36
slope_per_ua             0.3016     0.4705     0.1748
knee_high                0.6526     0.7353     0.6731
knee_low                 0.4295     0.3011     0.5000
level_high               0.9528     0.9747     0.9145
level_low                0.0188     0.0190     0.0673
sum_frac                 0.4493     0.4474     0.4527
tau_ns                   524.9      922.0      305.3
transistor_error_pct     4.679      16.32      15.88
model_error_pct          4.594      15.39      15.05
run time                 20.3 s     22.9 s     17.1 s
=======================  =========  =========  =========

transistor_error_pct and model_error_pct are the largest \|VOUT/AVDD - f(Isum/1 uA)\| of the core sweep and of the model. The specification binds the transfer error at typical only. At fast, knee_low sits at its bound of 0.5, so the lower side is one exponential bend from the centre down.

The release at code 0 does not rise like one pole. At typ VOUT reaches 10 % of its final level 16 ns after CLAMP falls, 50 % after 444 ns, 63 % after 526 ns and 90 % after 915 ns, where one pole of 525 ns would give 364 ns and 1209 ns. The model's settling is therefore a rough one, and the wake-up rows are judged on transistors.

The model sweep runs with reltol=1e-7 and vntol=1e-9. With the default reltol, the compiled model was up to 0.96 mV off its own equations near the upper knee, because Newton stopped within its tolerance at each step of the DC sweep.

Model centre row
----------------

The project's row model_centre holds model.centre_na between -100 and +100 nA at every corner. A centre of 100 nA, one unit current, alone moves VOUT by 3.0 % of AVDD at the typ slope of 0.30 /uA, about the 3.3 % left between the transfer error at typ (4.7 %) and the specification's 8 %. The model bench gave -3.5, 3.4 and -12.4 nA (table above).

The planted fault neuron_m4_as_m3_model draws M4's fingers at M3's count and W/L (the neuron fault's patch) and must fail model_centre. On a copy of commit 17fbf58 with the patch applied and ``make layout`` rerun, the model bench gave the following.

====================  =============  =============  =============
Figure                typ            slow           fast
====================  =============  =============  =============
centre_na             28,832         16,238         31,954
max_deviation_pct     6.98           0.28           14.76
transistor_error_pct  91.66          90.15          90.23
====================  =============  =============  =============

With the fault, VOUT stays below AVDD/2 over the whole sweep (0.087 AVDD at +6 uA, typ), so each centre is fitted beyond the sweep and model_centre is missed at every corner. Such a centre is an extrapolation and only shows that the crossing lies far beyond +6 uA. The fit with a free centre is also poor at typ and fast (6.98 and 14.76 % of AVDD), so model_agreement is missed there as well. The three runs took 18.8, 22.9 and 18.2 s.

Net codes
---------

``make model_codes`` runs the model bench at typ, slow and fast (``signoff sim signoff/anisig.toml model --corner typ,slow,fast --out build/model_codes -j 2``), then runs each corner's fitted model over the 121 net codes (Isum = n x 100 nA) with ``model/runs.py codes``. It writes ``build/model_codes/codes/codes.csv`` (one row a corner and code) and ``build/model_codes/codes/summary.csv``. The run on commit 17fbf58 took 34 s and gave the following.

=============================  =======  =======  =======
Figure                         typ      slow     fast
=============================  =======  =======  =======
model transfer error, % AVDD   4.594    15.39    15.05
code of the largest error      +60      +9       -27
smallest step, mV              0.152    0.0012   0.631
transistor transfer error, %   4.679    16.32    15.88
max_deviation_pct              1.009    0.928    1.227
=============================  =======  =======  =======

The model is monotonic at every corner. At slow its smallest step (0.0012 mV, near +6 uA) is far below that of the transistors (0.218 mV at slow in the transfer bench of the clean-clone CI of commit 8f13be9), because the upper bend flattens towards level_high = 0.975 sooner than the transistors do.

Centre spread
-------------

``make model_spread`` fits the model at typ (``signoff sim signoff/anisig.toml model --corner typ --out build/model_spread/fit -j 2``), then runs 200 instances of it in one ngspice deck over the 121 codes with ``model/runs.py spread``. Each instance's centre is moved by an offset drawn from a normal distribution with a seeded generator. The make variables are SPREAD_SIGMA_NA (default 25.12 nA, centre_sigma at typ in the clean-clone CI of commit 8f13be9), SPREAD_INSTANCES (200) and SPREAD_SEED (1). The run on commit 17fbf58 took 19 s and gave the following.

==========================================  ========
Figure                                      Value
==========================================  ========
sigma of the drawn offsets                  23.28 nA
transfer error, mean                        4.635 %
transfer error, sigma                       0.138 %
transfer error, worst                       5.491 %
transfer error, 95 % point                  4.909 %
smallest step over all instances            0.142 mV
==========================================  ========

The transfer errors are in % of AVDD against f(n/10). ``build/model_spread/spread.csv`` has one row an instance with the columns instance, offset_na, max_error_pct, worst_code and min_step_mv, and ``build/model_spread/summary.csv`` holds the figures above.
