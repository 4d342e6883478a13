* anisig core swing bench
.include ../cells/bias.spice
.include ../cells/power_gate.spice
.include core_drive.spice
.param vdd=1.2
.param trim=3

* supplies
VAVDD AVDD 0 dc {vdd}
VAVSS AVSS 0 dc 0

* clamp released
VCLAMP DCLAMP 0 dc 0
RCLAMP DCLAMP CLAMP 1k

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
