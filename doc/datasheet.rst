anisig datasheet
================

anisig is an analog neuron for IHP SG13G2, built as a hard macro from sg13_lv devices on one supply pair. Four synapses steer signed multiples of a 100 nA unit onto a summing node, a class-AB current conveyor holds that node and copies the net current into a resistive-type sigmoidal neuron, and VOUT follows

   VOUT = AVDD / (1 + exp(-n / 10))

for the net code n = x0 w0 + x1 w1 + x2 w2 + x3 w3 from -60 to +60, where each weight w is a signed magnitude from -15 to +15. The net current is n times 100 nA. A sequencer brings the macro out of power-down and raises READY at the 128th rising CLK edge after PD falls, when VOUT has settled.

.. image:: transfer.png
   :alt: VOUT/AVDD against the net code at typ, slow and fast, with the logistic

Pins
----

===========  =========  ======================================================================
Pin          Direction  Function
===========  =========  ======================================================================
AVDD         supply     1.08 to 1.32 V
AVSS         supply     ground
IREF         input      reference current, 1 uA into the pin
X3 to X0     input      activation bits, one a synapse
Wi_4         input      sign of weight i (1 is negative)
Wi_3 to Wi_0 input      magnitude of weight i, 0 to 15 units of 100 nA
PD           input      power-down, asserted high
CLK          input      16 MHz clock of the sequencer
RST_N        input      asynchronous reset of the sequencer, asserted low
VOUT         output     neuron output, for a sampling capacitor
READY        output     high once VOUT has settled after power-down
===========  =========  ======================================================================

Every digital input is a CMOS level of the AVDD domain.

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
=======================  ===========================================================

Operation
---------

The net code n sets the net current into the neuron. A positive weight steers NMOS unit sinks onto the summing node and a negative one steers PMOS unit sources, so a positive code raises VOUT. VOUT is a DC level: sample it with the 200 fF capacitor once READY is high, and change the inputs only while you are not sampling. VOUT moves within a few microseconds of a code change (the model's pole, tau, is 0.29 to 0.85 us over the corners).

While PD is high, the bias, buffer, neuron and logic supply are off, IREF is pulled to AVSS, VOUT is clamped to AVSS and READY is low. After PD falls, the sequencer counts rising CLK edges, releases the clamp at the 64th and raises READY at the 128th, by which time VOUT is within 1 % of its final value.

.. image:: wake.png
   :alt: PD, READY and VOUT through one wake-up at typ, codes +60, 0 and -60
