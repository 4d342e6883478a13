* anisig centre drift bench
.include ../cells/channel.spice
.include code_steps.spice
.param vdd=1.2
.param trim=3
.include trim_drive.spice

* net code, one window for the whole run
.param code=0
.param hold=1
.func codea(k) {max(-30, min(30, code))}
.func codeb(k) {code - codea(k)}

* supplies and reference
VAVDD AVDD 0 dc {vdd}
VAVSS AVSS 0 dc 0
IIREF 0 IREF dc 1u
RIREF IREF 0 1g
CIREF IREF 0 1p

* power-down and clamp released
VPD DPD 0 dc 0
RPD DPD PD 1k
VCLAMP DCLAMP 0 dc 0
RCLAMP DCLAMP CLAMP 1k

XCHANNEL IREF PD CLAMP TRIM2 TRIM1 TRIM0 X0 X1 X2 X3
+ W0_4 W0_3 W0_2 W0_1 W0_0 W1_4 W1_3 W1_2 W1_1 W1_0
+ W2_4 W2_3 W2_2 W2_1 W2_0 W3_4 W3_3 W3_2 W3_1 W3_0
+ VOUT PDI PDB VDDL PDL AVDD AVSS channel
XSAMPLE VOUT AVSS cap_cmim w=11.5u l=11.5u

.control
set num_threads=1

* centre at each temperature, walked as in the centre bench
set centres = ( )
foreach celsius -40 27 85
  option temp=$celsius
.include centre_walk.spice
  let centre = 100 * crossing
  set centres = ( $centres $&centre )
end

* spread of the three centres
let centres = vector(3)
let centres[0] = $centres[1]
let centres[1] = $centres[2]
let centres[2] = $centres[3]
let centre_drift_na = vecmax(centres) - vecmin(centres)
echo "centre_cold_na = $centres[1]"
echo "centre_room_na = $centres[2]"
echo "centre_hot_na = $centres[3]"
echo "centre_drift_na = $&centre_drift_na"
.endc
