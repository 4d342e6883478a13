* anisig mixed-signal wake-up bench
.include ../cells/channel.spice
.include code_steps.spice
.include bridges.spice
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
VCLK SRC_CLK 0 pulse(0 {vdd} 0 1n 1n {period / 2 - 1n} {period})
RCLK SRC_CLK CLK 1k
VPD SRC_PD 0 pwl(0 {vdd} {pd_fall} {vdd} {pd_fall + 1n} 0)
RPD SRC_PD PD 1k
VRST SRC_RST 0 dc {vdd}
RRST SRC_RST RST_N 1k

* macro top with the logic in Icarus
* cells/anisig.spice stays the product netlist, with the sequencer and clock gate on transistors,
* so this bench builds its own top around the channel and runs those two in Icarus
* (tb/anisig_wake.sv). The always-on output gates stay on transistors.
XCHANNEL IREF PD CLAMP X0 X1 X2 X3
+ W0_4 W0_3 W0_2 W0_1 W0_0 W1_4 W1_3 W1_2 W1_1 W1_0
+ W2_4 W2_3 W2_2 W2_1 W2_0 W3_4 W3_3 W3_2 W3_1 W3_0
+ VOUT PDI PDB VDDL PDL AVDD AVSS channel
XCLAMPGATE CLAMP CLAMPL PDL AVDD AVSS sg13g2_or2_1
XREADYGATE READY READYL PDB AVDD AVSS sg13g2_and2_1
XWCLAMP CLAMP AVSS cparasitic c=30f

* gate-level sequencer and clock gate
* Analog nodes keep upper-case names and digital ones end in _logic, because ngspice node
* names ignore case.
ABRIDGE_IN [CLK PDI PDL RST_N] [clk_logic pdi_logic pdl_logic rst_n_logic] to_logic
ALOGIC [clk_logic pdi_logic pdl_logic rst_n_logic] [clampl_logic readyl_logic] wake_logic
ABRIDGE_OUT [clampl_logic readyl_logic] [CLAMPL READYL] from_logic
.model wake_logic d_cosim(simulation="ivlng" sim_args=["$ROOT/build/wake/anisig_wake.vvp"] delay=10p)

* loads
XSAMPLE VOUT AVSS cap_cmim w=11.5u l=11.5u
CREADY READY AVSS 50f

* Keep the transistor deck's options, cshunt included: without it the bias lines settled up to
* 2 clocks earlier than on transistors.
.options method=gear reltol=1e-4 cshunt=2e-15 rshunt=1e12 klu
.save v(clk) v(pd) v(ready) v(vout) v(avdd) v(iref) v(xchannel.xfront.vbn) v(xchannel.xfront.vbnc)
+ v(xchannel.xfront.vbp) v(xchannel.xfront.vbpc) v(xchannel.vba) v(xchannel.vbq) v(xchannel.vrefs)

.control
set num_threads=1

* XSPICE lowers trtol from 7 to 1 in a deck that holds a bridge, which took 1.6 times the
* iterations, so trtol is kept at the transistor deck's 7.
set xtrtol=7

* Steps of up to 20 ns between the clock edges took 11 % fewer iterations than the default 5 ns.
tran 5n 11.5u 0 20n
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
linearize v(pd) v(ready) v(vout) v(avdd) v(xchannel.xfront.vbn) v(xchannel.xfront.vbnc)
+ v(xchannel.xfront.vbp) v(xchannel.xfront.vbpc) v(xchannel.vba) v(xchannel.vbq) v(xchannel.vrefs)
let last = length(time) - 1
let phase = (time - $pd_at) / 62.5n
let quiet = (phase gt 0) * (phase - floor(phase) gt 0.15) * (phase - floor(phase) lt 0.24)
let vbn = v(xchannel.xfront.vbn)
let vbnc = v(xchannel.xfront.vbnc)
let vbq = v(xchannel.vbq)
let vrefs = v(xchannel.vrefs)
let vbp = v(avdd) - v(xchannel.xfront.vbp)
let vbpc = v(avdd) - v(xchannel.xfront.vbpc)
let vba = v(avdd) - v(xchannel.vba)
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
