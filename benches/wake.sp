* anisig mixed-signal wake-up bench
.include ../cells/anisig.spice
.include code_steps.spice
.include bridges.spice
.param vdd=1.2
.param trim=3
.include trim_drive.spice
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
* (tb/anisig_wake.sv). The always-on output gates stay on transistors. The top takes the
* product's pins and instance name, so both wake decks read the same nodes.
.subckt anisig_mixed AVDD AVSS IREF X0 X1 X2 X3
+ W0_4 W0_3 W0_2 W0_1 W0_0 W1_4 W1_3 W1_2 W1_1 W1_0
+ W2_4 W2_3 W2_2 W2_1 W2_0 W3_4 W3_3 W3_2 W3_1 W3_0
+ PD CLK RST_N TRIM2 TRIM1 TRIM0 VOUT READY
XCHANNEL IREF PD CLAMP TRIM2 TRIM1 TRIM0 X0 X1 X2 X3
+ W0_4 W0_3 W0_2 W0_1 W0_0 W1_4 W1_3 W1_2 W1_1 W1_0
+ W2_4 W2_3 W2_2 W2_1 W2_0 W3_4 W3_3 W3_2 W3_1 W3_0
+ VOUT PDI PDB VDDL PDL AVDD AVSS channel
XOUTPUTS CLAMPL READYL PDL CLAMP READY AVDD AVSS always_on
XWCLAMP CLAMP AVSS cparasitic c=30f

* gate-level sequencer and clock gate
* Analog nodes keep upper-case names and digital ones end in _logic, because ngspice node
* names ignore case.
ABRIDGE_IN [CLK PDI PDL RST_N] [clk_logic pdi_logic pdl_logic rst_n_logic] to_logic
ALOGIC [clk_logic pdi_logic pdl_logic rst_n_logic] [clampl_logic readyl_logic] wake_logic
ABRIDGE_OUT [clampl_logic readyl_logic] [CLAMPL READYL] from_logic
.ends anisig_mixed
.model wake_logic d_cosim(simulation="ivlng" sim_args=["$ROOT/build/wake/anisig_wake.vvp"] delay=10p)

XANISIG AVDD AVSS IREF X0 X1 X2 X3
+ W0_4 W0_3 W0_2 W0_1 W0_0 W1_4 W1_3 W1_2 W1_1 W1_0
+ W2_4 W2_3 W2_2 W2_1 W2_0 W3_4 W3_3 W3_2 W3_1 W3_0
+ PD CLK RST_N TRIM2 TRIM1 TRIM0 VOUT READY anisig_mixed

* loads
XSAMPLE VOUT AVSS cap_cmim w=11.5u l=11.5u
CREADY READY AVSS 50f

* Keep the transistor deck's options, cshunt included: without it the bias lines settled up to
* 2 clocks earlier than on transistors.
.options method=gear reltol=1e-4 cshunt=2e-15 rshunt=1e12 klu
* The bias lines inside the drawn channel take their names in its flat extraction, which the
* channel's layout labels.
.save v(clk) v(pd) v(ready) v(vout) v(avdd) v(iref) v(xanisig.xchannel.xfront_vbn) v(xanisig.xchannel.xfront_vbnc)
+ v(xanisig.xchannel.xfront_vbp) v(xanisig.xchannel.xfront_vbpc) v(xanisig.xchannel.vba)
+ v(xanisig.xchannel.vbq) v(xanisig.xchannel.vrefs)

.control
set num_threads=1

* XSPICE lowers trtol from 7 to 1 in a deck that holds a bridge, which took 1.6 times the
* iterations, so trtol is kept at the transistor deck's 7.
set xtrtol=7

* Steps of up to 20 ns between the clock edges took 11 % fewer iterations than the default 5 ns.
tran 5n 11.5u 0 20n
rusage totiter
.endc
.include wake_measures.spice
