* anisig analog channel

* bias, synapses and power gate
.subckt frontend IREF PD X0 X1 X2 X3
+ W0_4 W0_3 W0_2 W0_1 W0_0 W1_4 W1_3 W1_2 W1_1 W1_0
+ W2_4 W2_3 W2_2 W2_1 W2_0 W3_4 W3_3 W3_2 W3_1 W3_0
+ SUM VREFS VBA VBQ PDI PDB VDDL PDL AVDD AVSS
XPOWER PD PDI PDB VDDL PDL AVDD AVSS power_gate
XBIAS IREF PDI PDB VBN VBNC VBP VBPC VBA VBQ VREFS AVDD AVSS bias
XSYNAPSE0 X0 W0_4 W0_3 W0_2 W0_1 W0_0 SUM VBN VBNC VBP VBPC VDDL AVDD AVSS synapse
XSYNAPSE1 X1 W1_4 W1_3 W1_2 W1_1 W1_0 SUM VBN VBNC VBP VBPC VDDL AVDD AVSS synapse
XSYNAPSE2 X2 W2_4 W2_3 W2_2 W2_1 W2_0 SUM VBN VBNC VBP VBPC VDDL AVDD AVSS synapse
XSYNAPSE3 X3 W3_4 W3_3 W3_2 W3_1 W3_0 SUM VBN VBNC VBP VBPC VDDL AVDD AVSS synapse

* wire loads
* Estimated from a floorplan of four synapse columns about 60 um apart: 0.2 fF/um on Metal2.
XWIREF IREF AVSS cparasitic c=30f $ pad to the master, 150 um
XWVBN VBN AVSS cparasitic c=50f $ across four synapses, 250 um
XWVBNC VBNC AVSS cparasitic c=50f $ as VBN
XWVBP VBP AVSS cparasitic c=50f $ as VBN
XWVBPC VBPC AVSS cparasitic c=50f $ as VBN
XWVBA VBA AVSS cparasitic c=30f $ bias to core, 150 um
XWVBQ VBQ AVSS cparasitic c=30f $ as VBA
XWVREFS VREFS AVSS cparasitic c=30f $ as VBA
XWPDI PDI AVSS cparasitic c=100f $ every block, 500 um
XWPDB PDB AVSS cparasitic c=100f $ as PDI
XWVDDL VDDL AVSS cparasitic c=100f $ decode and sequencer supply, 500 um
.ends frontend

* whole channel
.subckt channel IREF PD CLAMP TRIM2 TRIM1 TRIM0 X0 X1 X2 X3
+ W0_4 W0_3 W0_2 W0_1 W0_0 W1_4 W1_3 W1_2 W1_1 W1_0
+ W2_4 W2_3 W2_2 W2_1 W2_0 W3_4 W3_3 W3_2 W3_1 W3_0
+ VOUT PDI PDB VDDL PDL AVDD AVSS
XFRONT IREF PD X0 X1 X2 X3
+ W0_4 W0_3 W0_2 W0_1 W0_0 W1_4 W1_3 W1_2 W1_1 W1_0
+ W2_4 W2_3 W2_2 W2_1 W2_0 W3_4 W3_3 W3_2 W3_1 W3_0
+ SUM VREFS VBA VBQ PDI PDB VDDL PDL AVDD AVSS frontend
XCORE SUM VOUT CLAMP VREFS VBA VBQ TRIM2 TRIM1 TRIM0 PDI PDB AVDD AVSS core

* wire loads
XWSUM SUM AVSS cparasitic c=60f $ four synapse outputs to the core, 300 um
XWVOUT VOUT AVSS cparasitic c=20f $ core to the output pin, 100 um
.ends channel
