* anisig PD aperture bench
.include ../cells/anisig.spice
.include code_steps.spice
.param vdd=1.2
.param trim=3
.include trim_drive.spice
.param code=0
.param hold=1
.func codea(k) {max(-30, min(30, code))}
.func codeb(k) {code - codea(k)}
.param period=62.5n

* PD falls lead before the third rising CLK edge, both at their 50 % points
* The DC point is taken in power-down, so VDDL starts discharged as after a long PD.
.param lead=15.625n
.param pd_fall={3*period-lead}

* supplies and reference
VAVDD AVDD 0 dc {vdd}
VAVSS AVSS 0 dc 0
IIREF 0 IREF pwl(0 0 {pd_fall} 0 {pd_fall + 100n} 1u)
RIREF IREF 0 1g
CIREF IREF 0 1p

* clock, power-down and reset
VCLK DCLK 0 pulse(0 {vdd} 0 1n 1n {period / 2 - 1n} {period})
RCLK DCLK CLK 1k
VPD DPD 0 pwl(0 {vdd} {pd_fall} {vdd} {pd_fall + 1n} 0)
RPD DPD PD 1k
VRST DRST 0 dc {vdd}
RRST DRST RST_N 1k

XANISIG AVDD AVSS IREF X0 X1 X2 X3
+ W0_4 W0_3 W0_2 W0_1 W0_0 W1_4 W1_3 W1_2 W1_1 W1_0
+ W2_4 W2_3 W2_2 W2_1 W2_0 W3_4 W3_3 W3_2 W3_1 W3_0
+ PD CLK RST_N TRIM2 TRIM1 TRIM0 VOUT READY anisig
XSAMPLE VOUT AVSS cap_cmim w=11.5u l=11.5u
CREADY READY AVSS 50f

* options of the wake bench
.options method=gear reltol=1e-4 cshunt=2e-15 rshunt=1e12 klu
.save v(clk) v(pd) v(avdd) v(xanisig.pdl) v(xanisig.vddl) v(xanisig.xsequencer.sync_0)

.control
set num_threads=1
tran 0.1n 340n 0 0.2n

* rising CLK edge, counted from PD's fall, at which the first synchroniser flop sets
let level = v(avdd)[0] / 2
meas tran pd_time when v(pd)=$&level fall=1
meas tran first_edge when v(clk)=$&level rise=1 td=$&pd_time
meas tran pdl_time when v(xanisig.pdl)=$&level fall=1 td=$&pd_time
meas tran sync_time when v(xanisig.xsequencer.sync_0)=$&level rise=1 td=$&pd_time
let lead_ns = (first_edge - pd_time) * 1e9
let pdl_delay_ns = (pdl_time - pd_time) * 1e9
let capture_edge = floor((sync_time - first_edge) / 62.5n + 1e-3) + 1

print lead_ns pdl_delay_ns capture_edge
.endc
