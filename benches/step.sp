* anisig closed-loop step bench
.include ../cells/channel.spice
.include code_steps.spice
.param vdd=1.2
.param trim=3
.include trim_drive.spice

* codes 0, -60, 0, +60 and 0 in windows 0 to 4
.param hold=3u
.func net(k) {k < 0.5 ? 0 : k < 1.5 ? -60 : k < 2.5 ? 0 : k < 3.5 ? 60 : 0}
.func codea(k) {max(-30, min(30, net(k)))}
.func codeb(k) {net(k) - codea(k)}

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

* The channel instantiates the core as core, so signoff simulates the core's extraction here
* once the core has its layout key.
XCHANNEL IREF PD CLAMP TRIM2 TRIM1 TRIM0 X0 X1 X2 X3
+ W0_4 W0_3 W0_2 W0_1 W0_0 W1_4 W1_3 W1_2 W1_1 W1_0
+ W2_4 W2_3 W2_2 W2_1 W2_0 W3_4 W3_3 W3_2 W3_1 W3_0
+ VOUT PDI PDB VDDL PDL AVDD AVSS channel
XSAMPLE VOUT AVSS cap_cmim w=11.5u l=11.5u

* cshunt and rshunt as in the transfer bench
.options method=gear reltol=1e-4 cshunt=2e-15 rshunt=1e12 klu
.save v(vout)

.control
set num_threads=1
let hold = 3u
let tstop = 5 * hold
tran 5n $&tstop 0 10n

* uniform 5 ns grid
linearize v(vout)
let hold = 3u
let window = floor(time / hold + 1e-6)
let phase = time / hold - window
let vout = v(vout)

* final level of each window (mean of its last 10 %), its highest and lowest sample, and how far
* VOUT moves over that last 10 %
let final = vector(5)
let peak = vector(5)
let dip = vector(5)
let drift = vector(5)
foreach w 0 1 2 3 4
  let inside = abs(window - $w) lt 0.5
  let tail = inside * (phase gt 0.9)
  let final[$w] = mean(tail * vout) / mean(tail)
  let peak[$w] = vecmax(inside * vout - (1 - inside) * 10)
  let dip[$w] = vecmin(inside * vout + (1 - inside) * 10)
  let drift[$w] = vecmax(tail * vout - (1 - tail) * 10) - vecmin(tail * vout + (1 - tail) * 10)
end

* overshoot past the final level, in % of each step
let before = final[0, 3]
let after = final[1, 4]
let rising = (after - before) gt 0
let beyond = rising * (peak[1, 4] - after) + (1 - rising) * (after - dip[1, 4])
let overshoot = 100 * beyond / abs(after - before)
let overshoot_to_minus60_pct = overshoot[0]
let overshoot_from_minus60_pct = overshoot[1]
let overshoot_to_plus60_pct = overshoot[2]
let overshoot_from_plus60_pct = overshoot[3]
let overshoot_pct = vecmax(overshoot)
let settle_mv = 1000 * vecmax(drift)
print overshoot_to_minus60_pct overshoot_from_minus60_pct overshoot_to_plus60_pct overshoot_from_plus60_pct
print overshoot_pct settle_mv
.endc
