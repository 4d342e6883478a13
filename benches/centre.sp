* anisig centre bench
.include ../cells/channel.spice
.include code.spice
.include inputs.spice
.param vdd=1.2

* supplies and reference
VAVDD AVDD 0 dc {vdd}
VAVSS AVSS 0 dc 0
IIREF 0 IREF dc 1u
RIREF IREF 0 1g
CIREF IREF 0 1p

* net code, swept
VCODE CODE 0 dc 0

* power-down and clamp released
VPD DPD 0 dc 0
RPD DPD PD 1k
VCLAMP DCLAMP 0 dc 0
RCLAMP DCLAMP CLAMP 1k

XCHANNEL IREF PD CLAMP X0 X1 X2 X3
+ W0_4 W0_3 W0_2 W0_1 W0_0 W1_4 W1_3 W1_2 W1_1 W1_0
+ W2_4 W2_3 W2_2 W2_1 W2_0 W3_4 W3_3 W3_2 W3_1 W3_0
+ VOUT PDI PDB VDDL PDL AVDD AVSS channel
XSAMPLE VOUT AVSS cap_cmim w=11.5u l=11.5u

.control
set num_threads=1

* code 0 first
op
let half = v(avdd) / 2
let level = v(vout)
set half = $&half
set level = $&level
set code = 0
set step = 1
if $level > $half
  set step = -1
end

* walk one code at a time toward AVDD/2
* Every operating point after a code change needs gmin stepping, so the walk stops at the
* first code past the crossing; most samples cross within one code of 0.
set found = 0
while $found = 0
  let next = $code + $step
  set code = $&next
  if abs($code) > 10
    echo no crossing of AVDD/2 between codes -10 and +10
    quit 1
  end
  alter vcode dc = $code
  op
  if (v(vout) - $half) * ($level - $half) <= 0
    set found = 1
  else
    let level = v(vout)
    set level = $&level
  end
end

* interpolated crossing between the last two codes
let crossing = $code - $step + $step * ($half - $level) / (v(vout) - $level)
let offset_na = 100 * crossing
print offset_na
.endc
