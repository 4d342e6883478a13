anisig datasheet
================

anisig is an analog neuron for IHP SG13G2, built as a hard macro from sg13_lv devices on one supply pair. Four synapses steer signed multiples of a 100 nA unit onto a summing node, a class-AB current conveyor holds that node and copies the net current into a resistive-type sigmoidal neuron, and VOUT follows

   VOUT = AVDD / (1 + exp(-n / 10))

for the net code n = x0 w0 + x1 w1 + x2 w2 + x3 w3 from -60 to +60, where each weight w is a signed magnitude from -15 to +15. The net current is n times 100 nA. A sequencer brings the macro out of power-down and raises READY at the 128th rising CLK edge after PD falls, when VOUT has settled.

.. image:: transfer.png
   :alt: VOUT/AVDD against the net code at typ, slow and fast, with the logistic

Pins
----

============  =========  ======================================================================
Pin           Direction  Function
============  =========  ======================================================================
AVDD          supply     1.08 to 1.32 V
AVSS          supply     ground
IREF          input      reference current, 1 uA into the pin
X3 to X0      input      activation bits, one a synapse
Wi_4          input      sign of weight i (1 is negative), i from 0 to 3
Wi_3 to Wi_0  input      magnitude of weight i, 0 to 15 units of 100 nA
PD            input      power-down, asserted high
CLK           input      16 MHz clock of the sequencer
RST_N         input      asynchronous reset of the sequencer, asserted low
TRIM2 to 0    input      slope trim code, static; 011 is the untrimmed part
VOUT          output     neuron output, for a sampling capacitor
READY         output     high once VOUT has settled after power-down
============  =========  ======================================================================

Every digital input is a CMOS level of the AVDD domain. Hold TRIM2 to TRIM0 static while the macro runs.

Operating conditions
--------------------

=======================  ===========================================================
Condition                Range
=======================  ===========================================================
AVDD                     1.08 to 1.32 V
Temperature              -40 to 85 C
IREF                     1 uA from a source of at least 1 GOhm and at most 1 pF, 0 A while PD is high
CLK                      16 MHz (62.5 ns), edges of 1 ns
Digital inputs           edges of 1 ns through 1 kOhm
VOUT load                200 fF cap_cmim to AVSS, and no DC load
READY load               50 fF to AVSS
=======================  ===========================================================

Operation
---------

The net code n sets the net current into the neuron. A positive weight steers NMOS unit sinks onto the summing node and a negative one steers PMOS unit sources, so a positive code raises VOUT. VOUT is a DC level. Sample it with the 200 fF capacitor once READY is high, and change the inputs only while you are not sampling. VOUT follows a code change within a few microseconds (the model's pole, tau, is 0.31 to 0.42 us over the corners in the model bench of CI 3ba7cbb).

While PD is high, the bias, buffer, neuron and logic supply are off, IREF is pulled to AVSS, VOUT is clamped to AVSS and READY is low. After PD falls, the sequencer counts rising CLK edges, releases the clamp at the 64th and raises READY at the 128th, by which time VOUT is within 1 % of its final value. READY stays low from PD's fall until then, also while the logic supply comes up.

.. image:: wake.png
   :alt: PD, READY and VOUT through one wake-up at typ, codes +60, 0 and -60

Electrical characteristics
--------------------------

Unless a row says otherwise, the figures come from the clean-clone CI run of commit 048275b (``.ci/run``, which runs ``signoff run signoff/anisig.toml``), with AVDD, IREF, the inputs and the 200 fF load as in Operating conditions. typ is tt, 1.2 V, 27 C; slow is ss, 1.08 V, -40 C with wcs passives; fast is ff, 1.32 V, 85 C with bcs passives. Every figure is at the untrimmed slope code (TRIM = 011) unless a row names a code. "Drawn channel" means that the bench simulates the flat extraction of the drawn channel (the core, the four synapses, the bias, the power gate and the wiring between them), "extracted blocks" that it simulates each block's own extraction joined by estimated wire loads, and "extracted core" that it holds the drawn core alone. The sequencer is the flow's routed netlist on the kit's transistors, with the top's gates from the kit's cells. In the wake rows the routed sequencer and the clock gate run in Icarus inside ngspice, and every other part on transistors. Where a bench runs several codes, the worst one is given.

.. list-table::
   :header-rows: 1
   :widths: 22 24 10 16 16 12

   * - Parameter
     - Conditions
     - Netlist
     - typ / slow / fast
     - Limit
     - Run
   * - Transfer error, max \|VOUT/AVDD - f(n/10)\|
     - channel, all 121 codes
     - drawn channel
     - 2.666 / 6.979 / 6.603 %
     - at most 8 % at typ (5 % stretch); at most 8 % at slow and fast (the project's row transfer_error_corners)
     - CI 048275b
   * - Transfer error of the core alone
     - core, Isum -6 to +6 uA in 0.1 uA steps
     - extracted core
     - 2.67 / 6.83 / 6.61 %
     - none
     - CI 048275b, trim bench
   * - Transfer error at the best trim code
     - core, Isum -6 to +6 uA, the best of the eight codes (4 / 1 / 7)
     - extracted core
     - 2.514 / 3.379 / 3.696 %
     - at most 5 % (the project's row trim_best)
     - CI 048275b, trim bench
   * - Transfer error of the channel at the best trim code
     - channel, all 121 codes, codes 4 / 1 / 7
     - extracted
     - 2.507 / 3.410 / 3.711 %
     - 
     - ``make trim_channel`` on commit 2d588f3
   * - Centre movement over the trim codes
     - centre at codes 0 and 7 against code 3, core
     - extracted core
     - 1.047 / 1.138 / 0.354 nA
     - at most 10 nA (the project's row centre_trim)
     - CI 048275b, trim bench
   * - VB against AVDD/2
     - channel at net code 0, TRIM = 011, vb_error_pct
     - drawn channel
     - 0.58 / 7.05 / 6.30 %
     - 1 % (an architecture target, missed at slow and fast)
     - CI 048275b
   * - Smallest step between adjacent codes
     - channel, all 121 codes
     - drawn channel
     - 0.517 / 0.277 / 0.959 mV
     - above 0 (monotonic)
     - CI 048275b
   * - VOUT/AVDD at code +60
     - channel
     - drawn channel
     - 0.9719 / 0.9816 / 0.9578
     - at least 0.85
     - CI 048275b
   * - VOUT/AVDD at code -60
     - channel
     - drawn channel
     - 0.0259 / 0.0181 / 0.0403
     - at most 0.15
     - CI 048275b
   * - Centre offset, sigma
     - Isum at VOUT = AVDD/2, 30 mismatch samples
     - drawn channel
     - 21.10 / 22.31 / 21.94 nA
     - at most 60 nA
     - CI 048275b
   * - Centre drift
     - -40, 27 and 85 C
     - drawn channel
     - 8.91 nA / - / -
     - at most 30 nA (stretch)
     - CI 048275b
   * - Summed synapse current error
     - current into the buffer at SUM, 121 codes and mixed-sign codes
     - extracted blocks
     - 16.46 / 8.10 / 14.60 nA
     - at most 50 nA
     - CI 048275b
   * - READY after PD falls
     - codes +60, 0, -60, PD falling 15.6 ns before a rising CLK edge
     - drawn channel, routed sequencer in Icarus
     - 128 / 128 / 128 clocks
     - exactly 128
     - CI 048275b
   * - VOUT error at READY
     - against its final value, which moves by less than 0.01 % over the last 2 us of the run, codes +60, 0, -60; the sequencer in Icarus, so the figure leaves out the disturbance that the sequencer's own clock edges put on VOUT; with the logic on transistors VOUT at READY is further from final (design notes, Mixed and transistor wake runs side by side)
     - drawn channel, routed sequencer in Icarus
     - 0.00077 / 0.00077 / 0.00070 %
     - at most 1 %
     - CI 048275b
   * - Latest bias-line settle clock
     - last clock with VBN, VBNC, VBP, VBPC, VBA, VBQ or VREFS more than 0.1 % off final, codes +60, 0, -60
     - drawn channel, routed sequencer in Icarus
     - 83.2 / 80.2 / 77.2 clocks
     - at most 100 (the project's row bias_settled)
     - CI 048275b
   * - CLAMP and READY on transistors
     - power gate, routed sequencer and the top's gates without the channel
     - extracted power gate, routed sequencer
     - CLAMP at 64, READY at 128 clocks at every corner
     - exactly 64 and 128 (the project's rows control_clamp and control_ready)
     - CI 048275b
   * - Supply current in power-down
     - PD high, CLK running, IREF excluded, 1.32 V, 85 C
     - drawn channel, routed sequencer
     - - / - / 106.0 nA
     - at most 200 nA
     - CI 048275b
   * - VOUT in power-down
     - PD high, CLK running
     - drawn channel, routed sequencer
     - 0.0009 / 0.0008 / 0.0066 mV
     - at most 10 mV
     - CI 048275b
   * - Active power
     - after READY, codes +60 and -60, 1.2 V
     - drawn channel, routed sequencer
     - 32.93 uW / - / -
     - at most 80 uW
     - CI 048275b
   * - Overshoot of a code step
     - code 0, -60, 0, +60, 0
     - drawn channel
     - 0.0572 / 0.1221 / 0.0002 %
     - at most 10 % of the step
     - CI 048275b
   * - Phase margin, both buffer loops
     - main loop at -6, 0, +6 uA; cascode regulator at codes -5, 0, +60
     - core schematic, the rest extracted
     - 64.09 / 64.62 / 63.45 deg
     - at least 45 deg
     - CI 048275b
   * - Model agreement, max \|VOUT(model) - VOUT(transistors)\|
     - core, Isum -6 to +6 uA, model fitted at the same corner
     - model against extracted core
     - 0.389 / 0.581 / 0.287 % of AVDD
     - at most 3 %
     - CI 048275b
   * - Fitted centre of the model
     - core, no mismatch
     - model of extracted core
     - 1.84 / 9.14 / -3.04 nA
     - -100 to +100 nA (the project's row model_centre)
     - CI 048275b
   * - Transfer error over 200 offset instances
     - model fitted at typ before the slope trim, centre spread with a sigma of 24.50 nA, seed 1
     - model
     - mean 4.822 %, worst 4.833 %
     - 
     - ``make model_spread`` on commit eeafa86
   * - PD aperture
     - PD's fall before a rising CLK edge, 50 % points
     - drawn channel, routed sequencer
     - 4.0 to 4.5 / 5.5 to 6.0 / 3.0 to 3.5 ns
     - 
     - ``make aperture`` on commit 048275b
   * - Sequencer bench failures
     - RTL in Icarus with the core model, PD swept over one clock period, both orders of RST_N and PD
     - RTL and model
     - 0
     - 0
     - CI 048275b
   * - Unknown outputs after reset
     - reset test in Icarus alone
     - RTL
     - 0
     - 0
     - CI 048275b
   * - Sequencer setup and hold slack
     - routed, slow (1.08 V) and fast (1.32 V) Liberty, 5 % derate
     - routed block
     - setup 8.834 ns, hold 0.129 ns
     - at least 0
     - CI 048275b
   * - Routing violations of the sequencer
     - the PDK's stock OpenROAD flow
     - routed block
     - 0
     - 0
     - CI 048275b

The transfer binds at typical only in the specification. At the untrimmed code the slope is steeper at slow and flatter at fast, as the transfer plot shows, and the slope trim takes up the rest (Slope trim).

.. image:: spread.png
   :alt: Histogram of the model's transfer error over 200 instances with spread centres

Slope trim
----------

The neuron's slope follows its slope resistors over AVDD, which move with the process, the passives and the supply. TRIM2 to TRIM0 switch equal segments of both slope resistors together, so the centre stays at AVDD/2 at every code. Code 3 (TRIM = 011) is the untrimmed part, and codes 0 to 7 set 0.76 to 1.32 times its resistance in steps of 8 %. A higher code gives a steeper slope. Every characteristic in this datasheet is given at code 3 unless a row says otherwise. Power-down opens the upper resistor at every code.

Set the code once for each part, at 27 C and 1.2 V, for example from a test of VOUT at a few net codes. The table gives the code that the core's DC sweep picks at each process corner, with that corner's passives, and the transfer error that this one code then leaves from -40 to 85 C and from 1.08 to 1.32 V (nine points of supply and temperature). Code 3 is given beside it.

=================  ====  ===================  ======================  ================
Process            Code  At 27 C and 1.2 V    Worst, -40 to 85 C,     Code 3, worst
                                              1.08 to 1.32 V
=================  ====  ===================  ======================  ================
tt, typical        4     2.51 %               5.67 % (-40 C, 1.08 V)  4.41 %
ss, wcs passives   2     2.35 %               5.18 % (-40 C, 1.08 V)  6.83 %
ff, bcs passives   6     2.90 %               5.14 % (-40 C, 1.08 V)  6.61 %
=================  ====  ===================  ======================  ================

The figures come from ``make trim_table`` on commit 2d588f3 (the trim bench, extracted core, at the three process corners over nine points of supply and temperature). They are the core's DC sweep, which agrees with the channel's transfer bench to about 0.03 % of AVDD. At the signoff corners the best codes are 4, 1 and 7 at typ, slow and fast, and the channel's transfer bench gives 2.507, 3.410 and 3.711 % there (``make trim_channel`` on commit 2d588f3). The code picked at 27 C and 1.2 V is not the best one at -40 C and 1.08 V, because the slope follows AVDD, so a part that runs mostly cold and at low supply is better served by a code set there.

Area and outline
----------------

The macro is 215.36 by 228.50 um, 49,210 um2 (0.049 mm2), drawn by ``layout/anisig.py`` from the blocks below and the routed sequencer. Each area is a bounding box as signoff reports it (CELL.area_um2):

==========================================  ===================  ===========  =====
Block                                       Size                 Area         Count
==========================================  ===================  ===========  =====
Core (buffer, neuron, divider, slope trim)  140.36 by 106.78 um  14,988 um2   1
Synapse                                     106.88 by 52.24 um   5,583 um2    4
Bias                                        105.83 by 61.51 um   6,509 um2    1
Power gate                                  21.51 by 24.70 um    531 um2      1
Sequencer, 46 cells in six rows             64.80 by 23.52 um    1,524 um2    1
Macro                                       215.36 by 228.50 um  49,210 um2   1
==========================================  ===================  ===========  =====

The macro holds two columns. On the right are the bias and synapses 0 to 2, and on the left the core, turned so that its pins face the middle, synapse 3, and a strip along the bottom edge with the power gate, the sequencer and the top's clock and output gates. The wiring runs over the blocks on Metal5 and TopMetal1, which leaves TopMetal2 free over the whole macro. SUM runs on its own TopMetal1 line between the columns with AVSS beside it, and neither SUM nor VOUT runs beside a clock or input line.

============================================  ======  =================================================
Pins                                          Edge    Layer
============================================  ======  =================================================
X3, W3_4 to W3_0, VOUT, TRIM2 to TRIM0, PD    left    Metal5
X0 to X2, W0_4 to W2_0                        right   Metal5
IREF                                          top     Metal4
CLK, READY, RST_N                             bottom  Metal4
AVDD, AVSS                                    bottom  TopMetal1, 1.64 um wide
============================================  ======  =================================================

The abstract, ``build/layout/anisig.lef`` from ``make layout``, gives the macro's size, every pin's shapes and an obstruction over every other shape of Metal1 to TopMetal1. The macro is signed off in ``signoff/anisig_macro.toml``: no DRC violation, LVS matched against the macro's netlist (1,379 devices and 35 ports), the abstract checked against the layout, the transfer on the macro's extraction at typ, and READY's highest level from PD's fall to the clamp's release (ready_held_low), with the power gate, the sequencer and the top's gates on transistors, READY unloaded and code -60:

=========================  ==============  ===========================================================
Row (macro extracted)      Limit           Result
=========================  ==============  ===========================================================
macro_transfer             at most 8 %     2.567 % at typ (codes -60, 0 and +60)
ready_held_low             at most 100 mV  0.468 / 0.841 / 0.355 mV at typ / slow / fast
=========================  ==============  ===========================================================

The figures of this section come from the clean-clone CI run of commit 048275b. Those of commits 3d92f70 and e7a05c5 gave the same figures, ready_held_low aside, which they did not run (design notes, Drawn macro).

.. image:: anisig_layout.png
   :alt: Layout of the macro

.. image:: core_layout.png
   :alt: Layout of the core

.. image:: synapse_layout.png
   :alt: Layout of the synapse

.. image:: bias_layout.png
   :alt: Layout of the bias

.. image:: power_gate_layout.png
   :alt: Layout of the power gate

.. image:: sequencer_layout.png
   :alt: Routed sequencer

Integration notes
-----------------

IREF
   Feed IREF from a 1 uA source whose output resistance is at least 1 GOhm and whose capacitance, with the wiring, is at most 1 pF, because the IREF node must settle within the wake-up (at most 2.5 pF in all). The source should be 0 A while PD is high and may ramp up with PD's fall over 100 ns. IREF is pulled to AVSS inside the macro while PD is high. Every current in the macro is a copy of IREF, so the unit current and the transfer scale with it.

PD and RST_N
   PD is the normal way into and out of power-down. RST_N clears the sequencer whatever PD does, and the macro's outputs follow the sequencer after it (CLAMP high, READY low). Release RST_N before PD falls, or hold PD high until RST_N has risen. When RST_N rises after PD has fallen, the count starts from RST_N's rise instead. Both orders are checked in the logic bench. Hold PD high or RST_N low while AVDD ramps up. With PD low through the ramp, VDDL follows AVDD through the open header and PDL gives the sequencer no reset, so with RST_N high the count and READY start in an unknown state.

CLK
   Run CLK whenever you wake the macro. Inside the macro the flops see CLK OR PD OR READY, so no clock runs in power-down or after READY, and PD's fall makes no clock edge. You may stop CLK after READY has risen or keep it running, because the flops see no edges then.

PD aperture
   READY rises at the 128th rising CLK edge after PD falls, provided PD falls far enough ahead of a rising edge for that edge to count. If PD falls inside an aperture before a rising edge, that edge is lost and READY rises one clock later (the 129th edge). The aperture was measured on transistors (the aperture bench, with the drawn channel extracted and the routed sequencer, the clock gate and the output gates on the kit's transistors), as the time from PD's 50 % point to CLK's 50 % point:

   ======  ====================  ====================
   Corner  Edge counted at       Edge lost at
   ======  ====================  ====================
   typ     4.5 ns ahead or more  4.0 ns ahead or less
   slow    6.0 ns ahead or more  5.5 ns ahead or less
   fast    3.5 ns ahead or more  3.0 ns ahead or less
   ======  ====================  ====================

   Drop PD at least 6 ns before a rising CLK edge, for example in the middle of CLK's low phase (15.6 ns ahead), to get exactly 128 clocks. The aperture is set by the PD buffer, the VDDL header, PDL (3.1 to 4.2 ns from PD's fall) and the flops' recovery time.

VOUT
   VOUT is a high-impedance node (about 255 kOhm at the centre at typ and the untrimmed code, from the slope of the transfer) and must drive capacitance only. The transfer and the wake-up are specified with a 200 fF cap_cmim, and the total capacitance on VOUT must stay at or below 0.35 pF for VOUT to settle within 1 % by READY. A resistive load of R_L shifts VOUT by about 255 kOhm / R_L of its distance from AVDD/2, so 30 MOhm already costs about 1 % of the swing. Sample VOUT after READY and keep switching edges away from it. While the clamp holds VOUT after PD's fall, VOUT stays within a few millivolts of AVSS: the wake runs at code +60 (extracted core), which list VOUT every 50 ns, show 0.13, 1.64 and 1.46 mV at typ, slow and fast 3 ns after PD's fall and at most 5.5 mV before the clamp releases (CI 3ba7cbb).

Plots
-----

The plots are written by ``doc/datasheet_plots.py`` (``make datasheet``) from signoff's run folder of the channel (spec/values.csv and the transfer and wake run logs), the CSV of ``make model_spread`` and the layouts. The transfer and wake plots in this folder come from the run folder of the clean-clone CI run of commit d457549, before the channel was drawn as one, and the spread plot from ``make model_spread`` on commit eeafa86; neither was made again for the drawn macro. The pictures of the core and the power gate come from ``make layout`` on commit d457549, those of the synapse, the bias and the routed sequencer from ``make layout`` and ``make sequencer`` on commit 3d92f70, whose GDS are the same as those of 048275b, and that of the macro from ``make layout`` on commit c8187c6, through the generator's layout function alone.
