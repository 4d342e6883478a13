* anisig wake-up bench on transistors
.include ../cells/anisig.spice
.include code_steps.spice
.param vdd=1.2
.param code=0
.param hold=1
.func codea(k) {max(-30, min(30, code))}
.func codeb(k) {code - codea(k)}
.param period=62.5n
.param pd_fall=546.875n

* supplies and reference
* IREF is off in power-down and starts with PD's fall, in 100 ns.
VAVDD AVDD 0 dc {vdd}
VAVSS AVSS 0 dc 0
IIREF 0 IREF pwl(0 0 {pd_fall} 0 {pd_fall + 100n} 1u)
RIREF IREF 0 1g
CIREF IREF 0 1p

* clock, power-down and reset
* PD falls in the middle of a CLK low phase, 0.55 us after the start.
VCLK DCLK 0 pulse(0 {vdd} 0 1n 1n {period / 2 - 1n} {period})
RCLK DCLK CLK 1k
VPD DPD 0 pwl(0 {vdd} {pd_fall} {vdd} {pd_fall + 1n} 0)
RPD DPD PD 1k
VRST DRST 0 dc {vdd}
RRST DRST RST_N 1k

XANISIG AVDD AVSS IREF X0 X1 X2 X3
+ W0_4 W0_3 W0_2 W0_1 W0_0 W1_4 W1_3 W1_2 W1_1 W1_0
+ W2_4 W2_3 W2_2 W2_1 W2_0 W3_4 W3_3 W3_2 W3_1 W3_0
+ PD CLK RST_N VOUT READY anisig
XSAMPLE VOUT AVSS cap_cmim w=11.5u l=11.5u
CREADY READY AVSS 50f

* The kit's flops on a supply node stopped ngspice with 'timestep too small' (design notes, Wake bench).
* cshunt stands in for the wire capacitance of the drawn logic, rshunt draws 1.2 pA a node at most.
.options method=gear reltol=1e-4 cshunt=2e-15 rshunt=1e12 klu
.save v(clk) v(pd) v(ready) v(vout) v(avdd) v(iref) v(xanisig.xchannel.xfront.vbn) v(xanisig.xchannel.xfront.vbnc)
+ v(xanisig.xchannel.xfront.vbp) v(xanisig.xchannel.xfront.vbpc) v(xanisig.xchannel.vba)
+ v(xanisig.xchannel.vbq) v(xanisig.xchannel.vrefs)

.control
set num_threads=1
tran 5n 11.5u
rusage totiter

* clocks from PD's fall to READY
let level = v(avdd)[0] / 2
meas tran pd_time when v(pd)=$&level fall=1
meas tran ready_time when v(ready)=$&level rise=1
meas tran first_edge when v(clk)=$&level rise=1 td=$&pd_time
let ready_clocks = floor((ready_time - first_edge) / 62.5n + 1e-3) + 1

* VOUT at READY against its value at the end
* The run stops 48 clocks after READY. A final value that still moves by 0.01 % over the last
* 2 us is not final, so no settle figure is printed then.
let last = length(time) - 1
meas tran vout_ready find v(vout) at=$&ready_time
meas tran vout_final avg v(vout) from=11.25u to=11.5u
meas tran vout_early find v(vout) at=9.5u
let vout_final_drift_pct = 100 * abs(v(vout)[last] - vout_early) / v(vout)[last]
let settle_error_pct = 100 * abs(vout_ready - vout_final) / vout_final
print ready_clocks vout_ready vout_final vout_final_drift_pct
if vout_final_drift_pct < 0.01
  print settle_error_pct
else
  echo "wake: VOUT moved by more than 0.01 % over the last 2 us, so no settle figure"
end

* clock periods from PD's fall to the last sample of each bias line outside 0.1 % of its
* value at the end, away from the clock's kick
* Sample on a 5 ns grid, which puts one sample in the 6 ns before each rising CLK edge whatever
* steps the run took.
set pd_at = $&pd_time
linearize v(pd) v(ready) v(vout) v(avdd) v(xanisig.xchannel.xfront.vbn) v(xanisig.xchannel.xfront.vbnc)
+ v(xanisig.xchannel.xfront.vbp) v(xanisig.xchannel.xfront.vbpc) v(xanisig.xchannel.vba) v(xanisig.xchannel.vbq) v(xanisig.xchannel.vrefs)
let last = length(time) - 1
let phase = (time - $pd_at) / 62.5n
let quiet = (phase gt 0) * (phase - floor(phase) gt 0.15) * (phase - floor(phase) lt 0.24)
let vbn = v(xanisig.xchannel.xfront.vbn)
let vbnc = v(xanisig.xchannel.xfront.vbnc)
let vbq = v(xanisig.xchannel.vbq)
let vrefs = v(xanisig.xchannel.vrefs)
let vbp = v(avdd) - v(xanisig.xchannel.xfront.vbp)
let vbpc = v(avdd) - v(xanisig.xchannel.xfront.vbpc)
let vba = v(avdd) - v(xanisig.xchannel.vba)
let vbn_clock = vecmax(quiet * phase * (abs(vbn - vbn[last]) gt 1e-3 * vbn[last]))
let vbnc_clock = vecmax(quiet * phase * (abs(vbnc - vbnc[last]) gt 1e-3 * vbnc[last]))
let vbp_clock = vecmax(quiet * phase * (abs(vbp - vbp[last]) gt 1e-3 * vbp[last]))
let vbpc_clock = vecmax(quiet * phase * (abs(vbpc - vbpc[last]) gt 1e-3 * vbpc[last]))
let vba_clock = vecmax(quiet * phase * (abs(vba - vba[last]) gt 1e-3 * vba[last]))
let vbq_clock = vecmax(quiet * phase * (abs(vbq - vbq[last]) gt 1e-3 * vbq[last]))
let vrefs_clock = vecmax(quiet * phase * (abs(vrefs - vrefs[last]) gt 1e-3 * vrefs[last]))
let settle_clocks = vector(7)
let settle_clocks[0] = vbn_clock
let settle_clocks[1] = vbnc_clock
let settle_clocks[2] = vbp_clock
let settle_clocks[3] = vbpc_clock
let settle_clocks[4] = vba_clock
let settle_clocks[5] = vbq_clock
let settle_clocks[6] = vrefs_clock
let bias_settle_clock = vecmax(settle_clocks)
print vbn_clock vbnc_clock vbp_clock vbpc_clock vba_clock vbq_clock vrefs_clock bias_settle_clock

* list PD, READY and VOUT every 50 ns
let k = 0
while k < length(time)
  let at = time[$&k]
  let pd_level = v(pd)[$&k]
  let ready_level = v(ready)[$&k]
  let vout_level = v(vout)[$&k]
  echo "wake_point $&at $&pd_level $&ready_level $&vout_level"
  let k = k + 10
end
.endc
