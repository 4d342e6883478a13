* anisig macro top
.include channel.spice

* always-on output gates
* Both outputs are held by PDL, not by PD's buffer: PDL holds the sequencer in reset until VDDL is
* up, and until then CLAMPL and READYL pass whatever the logic does on VDDL's ramp.
.subckt always_on CLAMPL READYL PDL CLAMP READY AVDD AVSS
XCLAMPGATE CLAMP CLAMPL PDL AVDD AVSS sg13g2_or2_1
XREADYGATE READY PDL READYL AVDD AVSS sg13g2_nor2b_1
.ends always_on

.subckt anisig AVDD AVSS IREF X0 X1 X2 X3
+ W0_4 W0_3 W0_2 W0_1 W0_0 W1_4 W1_3 W1_2 W1_1 W1_0
+ W2_4 W2_3 W2_2 W2_1 W2_0 W3_4 W3_3 W3_2 W3_1 W3_0
+ PD CLK RST_N TRIM2 TRIM1 TRIM0 VOUT READY
XCHANNEL IREF PD CLAMP TRIM2 TRIM1 TRIM0 X0 X1 X2 X3
+ W0_4 W0_3 W0_2 W0_1 W0_0 W1_4 W1_3 W1_2 W1_1 W1_0
+ W2_4 W2_3 W2_2 W2_1 W2_0 W3_4 W3_3 W3_2 W3_1 W3_0
+ VOUT PDI PDB VDDL PDL AVDD AVSS channel
XSEQUENCER GCLK RST_N PDL CLAMPL READYL VDDL AVSS sequencer

* clock gate
* The OR holds the flops' clock high through power-down and after READY, so PD falling makes no edge.
XCLKGATE GCLK CLK PDI READYL AVDD AVSS sg13g2_or3_1

* always-on outputs
XOUTPUTS CLAMPL READYL PDL CLAMP READY AVDD AVSS always_on
.ends anisig
