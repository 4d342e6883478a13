* anisig core swing bench
.include ../cells/bias.spice
.include ../cells/power_gate.spice
.param vdd=1.2

* supplies and reference
VAVDD AVDD 0 dc {vdd}
VAVSS AVSS 0 dc 0
IIREF 0 IREF dc 1u
RIREF IREF 0 1g
CIREF IREF 0 1p

* power-down low, clamp released
VPD DPD 0 dc 0
RPD DPD PD 1k
VCLAMP DCLAMP 0 dc 0
RCLAMP DCLAMP CLAMP 1k

XPOWER PD PDI PDB VDDL PDL AVDD AVSS power_gate
XBIAS IREF PDI PDB VBN VBNC VBP VBPC VBA VBQ VREFS AVDD AVSS bias
XCORE SUM VOUT CLAMP VREFS VBA VBQ PDI PDB AVDD AVSS core
XSAMPLE VOUT AVSS cap_cmim w=11.5u l=11.5u

* net current at SUM
* ISUM draws current out of SUM, as the NMOS sinks of a positive code do, so +6 uA raises VOUT.
ISUM SUM AVSS dc 0
RSUM SUM AVSS 1g
CSUM SUM AVSS 60f

.options method=gear reltol=1e-4
.save v(vout) v(avdd)

.control
set num_threads=1
dc ISUM -6u 6u 12u
let vout_low_frac = v(vout)[0] / v(avdd)[0]
let vout_high_frac = v(vout)[1] / v(avdd)[1]
print vout_low_frac vout_high_frac
.endc
.end
