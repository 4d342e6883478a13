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

A straight line ``line = 0.5 + slope * (Isum - centre)`` runs through the centre. Above knee_high the curve approaches level_high exponentially, and below knee_low it approaches level_low, each bend with the slope of the line at its knee. VOUT is AVDD times the result. The levels are free because the transistors flatten out inside the rails (0.959 AVDD is the fitted upper level at fast).

===========  ====  ================================================  ==========
Parameter    Unit  Meaning                                           Default
===========  ====  ================================================  ==========
centre       A     Isum at VOUT = AVDD/2                             1.85 nA
slope        1/A   d(VOUT/AVDD)/dIsum between the knees              0.2118 /uA
knee_high          VOUT/AVDD where the upper bend starts (0.5 to 1)  0.795
knee_low           VOUT/AVDD where the lower bend starts (0 to 0.5)  0.206
level_high         VOUT/AVDD that the upper bend approaches          0.968
level_low          VOUT/AVDD that the lower bend approaches          0.0285
tau          s     VOUT pole                                         379 ns
sum_frac           SUM as a fraction of AVDD                         0.449
r_sum        Ohm   input resistance at SUM                           1 k
r_out        Ohm   output resistance at VOUT                         1 k
clamp_width  V     smoothing of the CLAMP threshold at AVDD/2        20 mV
===========  ====  ================================================  ==========

The defaults are the fit of the model bench at typ at TRIM = 011 (``make model_codes`` on commit 2d588f3). The model has no trim input and stands for the untrimmed part. r_sum, r_out and clamp_width are not fitted. knee_high must stay below level_high, and knee_low above level_low, which the fit keeps but the Verilog-A ranges can't express.

Fit and model bench
-------------------

The model bench (``benches/model.py``, bench ``model`` of ``signoff/anisig.toml``) runs at each corner on the extracted core, with the bias and power gate cells from their schematics, biased as in the core bench. It sweeps Isum from -6 to +6 uA in 121 steps, fits the model with ``model/fit.py``, runs the compiled model over the same currents in ngspice and prints max_deviation_pct, the largest \|VOUT(model) - VOUT(transistors)\| in % of AVDD. Everything it writes stays in its run folder: the sweep (``core_sweep.csv``), the fitted parameters (``fit.json``) and the decks.

The fit takes the centre as the interpolated crossing of AVDD/2 of the sweep, so the model holds the transistors' centre exactly. slope, the knees and the levels then come from a Nelder-Mead search that minimises the largest deviation over the sweep, with a fixed iteration count, so a run repeats. A sweep that never crosses AVDD/2 has its centre fitted with the rest, beyond the end of the sweep. sum_frac is V(SUM)/AVDD at Isum = 0. tau is the time from CLAMP's mid-point to VOUT at 1 - 1/e of its final level, in a 3 us transient at Isum = 0 with CLAMP falling at 100 ns.

You run one corner with::

    signoff sim signoff/anisig.toml model --corner typ --out build/model_typ -j 2

The figures below come from ``make model_codes`` on commit 2d588f3, with the rppd slope resistors at TRIM = 011 and the divider split by its gap (design notes, Transfer over the corners).

=======================  =========  =========  =========
Figure                   typ        slow       fast
=======================  =========  =========  =========
max_deviation_pct        0.395      0.592      0.287
centre_na                1.85       9.14       -3.03
slope_per_ua             0.2118     0.2551     0.1755
knee_high                0.7951     0.8432     0.7597
knee_low                 0.2065     0.1630     0.2956
level_high               0.9685     0.9758     0.9587
level_low                0.0285     0.0237     0.0269
sum_frac                 0.4493     0.4473     0.4527
tau_ns                   378.7      423.6      314.6
transistor_error_pct     2.674      6.827      6.614
model_error_pct          2.968      6.235      6.404
=======================  =========  =========  =========

The knees now sit further out at every corner, and the slopes at slow and fast are 1.20 and 0.83 times typ, against 1.57 and 0.60 before. The earlier run in the clean-clone CI of commit 3f187e8, with rhigh slope resistors of 100 um (the first fit, on commit be2739e with 111 um resistors, gave 1.009, 0.928 and 1.227 % at typ, slow and fast).

=======================  =========  =========  =========
Figure                   typ        slow       fast
=======================  =========  =========  =========
max_deviation_pct        0.875      0.843      0.804
centre_na                -3.27      3.51       -11.90
slope_per_ua             0.2698     0.4236     0.1625
knee_high                0.6669     0.7447     0.6265
knee_low                 0.4136     0.2938     0.4893
level_high               0.9531     0.9749     0.9300
level_low                0.0176     0.0145     0.0786
sum_frac                 0.4493     0.4474     0.4527
tau_ns                   490.7      850.2      293.7
transistor_error_pct     4.404      14.58      16.68
model_error_pct          4.623      13.74      16.11
run time                 16 s       19 s       15 s
=======================  =========  =========  =========

transistor_error_pct and model_error_pct are the largest \|VOUT/AVDD - f(Isum/1 uA)\| of the core sweep and of the model. The specification binds the transfer error at typical only. At fast, knee_low sits near its bound of 0.5, so the lower side is almost one exponential bend from the centre down.

The release at code 0 does not rise like one pole. At typ, with the 111 um resistors (commit be2739e), VOUT reached 10 % of its final level 16 ns after CLAMP falls, 50 % after 444 ns, 63 % after 526 ns and 90 % after 915 ns, where one pole of 525 ns would give 364 ns and 1209 ns. The model's settling is therefore a rough one, and the wake-up rows are judged on transistors.

The model sweep runs with reltol=1e-7 and vntol=1e-9. With the default reltol, the compiled model was up to 0.96 mV off its own equations near the upper knee, because Newton stopped within its tolerance at each step of the DC sweep.

Model centre row
----------------

The project's row model_centre holds model.centre_na between -100 and +100 nA at every corner. A centre of 100 nA, one unit current, alone moves VOUT by 2.1 % of AVDD at the typ slope of 0.21 /uA, within the 5.3 % left between the transfer error at typ (2.7 %) and the specification's 8 %. The model bench gave 1.8, 9.1 and -3.0 nA (first table above).

The planted fault neuron_m4_as_m3_model draws M4's fingers at M3's count and W/L (the neuron fault's patch) and must fail model_centre. In the faults group of the clean-clone CI run of commit 3f187e8 the model bench gave the following (a first check on a copy of commit 17fbf58, with the 111 um resistors, gave 28,832, 16,238 and 31,954 nA).

====================  =============  =============  =============
Figure                typ            slow           fast
====================  =============  =============  =============
centre_na             31,182         16,130         29,411
max_deviation_pct     1.09           0.27           13.95
transistor_error_pct  91.52          89.98          90.06
====================  =============  =============  =============

With the fault, VOUT stays below AVDD/2 over the whole sweep (0.087 AVDD at +6 uA, typ), so each centre is fitted beyond the sweep and model_centre is missed at every corner. Such a centre is an extrapolation and only shows that the crossing lies far beyond +6 uA. The fit with a free centre is also poor at fast (13.95 % of AVDD), so model_agreement is missed there as well.

Net codes
---------

``make model_codes`` runs the model bench at typ, slow and fast (``signoff sim signoff/anisig.toml model --corner typ,slow,fast --out build/model_codes -j 2``), then runs each corner's fitted model over the 121 net codes (Isum = n x 100 nA) with ``model/runs.py codes``. It writes ``build/model_codes/codes/codes.csv`` (one row a corner and code) and ``build/model_codes/codes/summary.csv``. The run on commit 2d588f3, at TRIM = 011, gave the following.

=============================  =======  =======  =======
Figure                         typ      slow     fast
=============================  =======  =======  =======
model transfer error, % AVDD   2.968    6.235    6.404
code of the largest error      +60      -17      -22
smallest step, mV              0.0977   0.0040   0.448
transistor transfer error, %   2.674    6.827    6.614
max_deviation_pct              0.395    0.592    0.287
=============================  =======  =======  =======

Against the run on commit d5986d4 (rhigh slope resistors, the divider not split), the model's transfer error over the 121 codes fell from 4.62, 13.74 and 16.11 % to 2.97, 6.24 and 6.40 %. The model is monotonic at every corner, and at slow its smallest step (0.0040 mV, near +6 uA) is again far below that of the transistors, because its upper bend flattens towards level_high sooner than the transistors do. That earlier run took 30 s and gave the following.

=============================  =======  =======  =======
Figure                         typ      slow     fast
=============================  =======  =======  =======
model transfer error, % AVDD   4.623    13.74    16.11
code of the largest error      +60      +10      -28
smallest step, mV              0.212    0.0023   1.337
transistor transfer error, %   4.404    14.58    16.68
max_deviation_pct              0.875    0.843    0.804
=============================  =======  =======  =======

The model is monotonic at every corner. At slow its smallest step (0.0023 mV, near +6 uA) is far below that of the transistors (0.233 mV at slow in the transfer bench of the clean-clone CI of commit 3f187e8), because the upper bend flattens towards level_high = 0.975 sooner than the transistors do.

Centre spread
-------------

``make model_spread`` fits the model at typ (``signoff sim signoff/anisig.toml model --corner typ --out build/model_spread/fit -j 2``), then runs 200 instances of it in one ngspice deck over the 121 codes with ``model/runs.py spread``. Each instance's centre is moved by an offset drawn from a normal distribution with a seeded generator. The make variables are SPREAD_SIGMA_NA (default 24.50 nA, centre_sigma at typ in the clean-clone CI of commit eeafa86), SPREAD_INSTANCES (200) and SPREAD_SEED (1). The run on commit eeafa86, with the minimum current in each half of the buffer's class-AB stage, gave the following.

==========================================  ========
Figure                                      Value
==========================================  ========
sigma of the drawn offsets                  22.71 nA
transfer error, mean                        4.822 %
transfer error, sigma                       0.004 %
transfer error, worst                       4.833 %
transfer error, 95 % point                  4.827 %
smallest step over all instances            0.186 mV
==========================================  ========

The worst error sits at code +60, in the upper tail, where a centre offset of tens of nA hardly moves VOUT, so the spread is narrow. A first run on commit 17fbf58, with the 111 um resistors and a sigma of 25.12 nA, gave a mean of 4.635 % and a worst of 5.491 %, and the run on commit 3f187e8, before the minimum current and with a sigma of 25.38 nA, a mean of 4.623 % and a worst of 4.636 %.

The transfer errors are in % of AVDD against f(n/10). ``build/model_spread/spread.csv`` has one row an instance with the columns instance, offset_na, max_error_pct, worst_code and min_step_mv, and ``build/model_spread/summary.csv`` holds the figures above.
