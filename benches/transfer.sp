* anisig transfer bench
.include ../cells/channel.spice
.include code_steps.spice
.param vdd=1.2
.param trim=3
.include trim_drive.spice

* net codes -60 to +60 in windows 0 to 120, 3 us each
.param hold=3u
.func codea(k) {max(-30, min(30, k - 60))}
.func codeb(k) {k - 60 - codea(k)}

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

* The codes step in a transient: a DC sweep needed gmin stepping at every code and did not
* converge at slow (design notes, Transfer and synapse sweeps).
* cshunt and rshunt as in the wake bench; rshunt draws 0.6 pA from SUM at most.
.options method=gear reltol=1e-4 cshunt=2e-15 rshunt=1e12 klu
* Inner nets of the core are probed by their names in its extraction (the layout labels them).
.save v(vout) v(avdd) v(xchannel.xcore.vb) v(xchannel.xcore.xbuffer_aout) v(xchannel.xcore.xbuffer_xstage_gp)

.control
set num_threads=1
* windows 0 to 120, each held for hold
let hold = 3u
let tstop = 121 * hold
tran 20n $&tstop 0 50n

* uniform 20 ns grid, so one window is 150 samples; each code is read over the last 10 % of
* its window
linearize v(vout) v(avdd) v(xchannel.xcore.vb) v(xchannel.xcore.xbuffer_aout) v(xchannel.xcore.xbuffer_xstage_gp)
let hold = 3u
let shift = 150
let last = length(time) - 1
let window = floor(time / hold + 1e-6)
let phase = time / hold - window
let settled = (phase gt 0.9) * (window lt 120.5)
let code = window - 60
let ratio = v(vout) / v(avdd)

* error against the logistic
let ideal = 1 / (1 + exp(-code / 10))
let max_error_pct = 100 * vecmax(settled * abs(ratio - ideal))

* smallest step between adjacent codes, one window apart
let later = v(vout)[$&shift, $&last]
let earlier = v(vout)[0, $&last - $&shift]
let pairs = settled[$&shift, $&last] * (window[$&shift, $&last] gt 0.5)
let min_step_mv = 1000 * vecmin(pairs * (later - earlier) + (1 - pairs))

* settling check: how far VOUT moves over 260 ns from 10 % before each window's end
let moved = v(vout)[13, $&last] - v(vout)[0, $&last - 13]
let read = (phase gt 0.9) * (phase lt 0.9075) * (window lt 120.5)
let settle_mv = 1000 * vecmax(read[0, $&last - 13] * abs(moved))

* swing at full code, the worst sample of each window
let first = settled * (window lt 0.5)
let final = settled * (window gt 119.5)
let vout_low_frac = vecmax(first * ratio)
let vout_high_frac = vecmin(final * ratio + (1 - final) * 10)
let centre = settled * (window gt 59.5) * (window lt 60.5)
let vb_frac = vecmax(centre * v(xchannel.xcore.vb) / v(avdd))
let vb_error_pct = 100 * abs(vb_frac - 0.5) / 0.5

* buffer follower gates inside the rails at full code (design review, finding 5): the NMOS
* follower gate under AVDD at +60, the PMOS follower gate over AVSS at -60
let nfollower_margin_mv = 1000 * vecmin(final * (v(avdd) - v(xchannel.xcore.xbuffer_aout)) + (1 - final) * 10)
let pfollower_margin_mv = 1000 * vecmin(first * v(xchannel.xcore.xbuffer_xstage_gp) + (1 - first) * 10)

print max_error_pct min_step_mv vout_low_frac vout_high_frac vb_frac vb_error_pct settle_mv
print nfollower_margin_mv pfollower_margin_mv

* list VOUT/AVDD of every code near the end of its window
let k = 0
while k < 121
  let index = k * 150 + 148
  let point_code = k - 60
  let sample = ratio[$&index]
  echo "transfer_point $&point_code $&sample"
  let k = k + 1
end
.endc
