* anisig core drive
* reference
IIREF 0 IREF dc 1u
RIREF IREF 0 1g
CIREF IREF 0 1p

.include trim_drive.spice

* power-down low
VPD DPD 0 dc 0
RPD DPD PD 1k

XPOWER PD PDI PDB VDDL PDL AVDD AVSS power_gate
XBIAS IREF PDI PDB VBN VBNC VBP VBPC VBA VBQ VREFS AVDD AVSS bias
XCORE SUM VOUT CLAMP VREFS VBA VBQ TRIM2 TRIM1 TRIM0 PDI PDB AVDD AVSS core
XSAMPLE VOUT AVSS cap_cmim w=11.5u l=11.5u

* net current at SUM
* ISUM draws current out of SUM, as the NMOS sinks of a positive code do, so +6 uA raises VOUT.
ISUM SUM AVSS dc 0
RSUM SUM AVSS 1g
CSUM SUM AVSS 60f
