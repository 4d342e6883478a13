* anisig active power bench
.include ../cells/anisig.spice
.include code_steps.spice
.param vdd=1.2
.param trim=3
.include trim_drive.spice
.param period=62.5n

* supplies and reference
VAVDD AVDD 0 dc {vdd}
VAVSS AVSS 0 dc 0
IIREF 0 IREF dc 1u
RIREF IREF 0 1g
CIREF IREF 0 1p

* code +60, then -60 from 1.5 us
* At full code every X and magnitude bit is high and only the sign bits W*_4 move, in one edge.
.param hold=1.5u
.func codea(k) {k < 0.5 ? 30 : -30}
.func codeb(k) {codea(k)}

* clock, power-down and reset
VCLK DCLK 0 pulse(0 {vdd} 0 1n 1n {period / 2 - 1n} {period})
RCLK DCLK CLK 1k
VPD DPD 0 dc 0
RPD DPD PD 1k
VRST DRST 0 dc {vdd}
RRST DRST RST_N 1k

XANISIG AVDD AVSS IREF X0 X1 X2 X3
+ W0_4 W0_3 W0_2 W0_1 W0_0 W1_4 W1_3 W1_2 W1_1 W1_0
+ W2_4 W2_3 W2_2 W2_1 W2_0 W3_4 W3_3 W3_2 W3_1 W3_0
+ PD CLK RST_N TRIM2 TRIM1 TRIM0 VOUT READY anisig
XSAMPLE VOUT AVSS cap_cmim w=11.5u l=11.5u
CREADY READY AVSS 50f

* sequencer after READY
* The run starts in the state that a wake leaves (sync 11, count 126, released, READY), set on
* each flop's master latch (net6 and its inverse net4), because the 128 clocks of a wake took
* 85 % of this bench (design notes, Power bench). The clock gate then holds the flops' clock
* high, so each slave follows its master, as after a wake.
.ic v(xanisig.xsequencer.xsync_0.net4)={vdd} v(xanisig.xsequencer.xsync_0.net6)=0
.ic v(xanisig.xsequencer.xsync_1.net4)={vdd} v(xanisig.xsequencer.xsync_1.net6)=0
.ic v(xanisig.xsequencer.xcount_0.net4)=0 v(xanisig.xsequencer.xcount_0.net6)={vdd}
.ic v(xanisig.xsequencer.xcount_1.net4)={vdd} v(xanisig.xsequencer.xcount_1.net6)=0
.ic v(xanisig.xsequencer.xcount_2.net4)={vdd} v(xanisig.xsequencer.xcount_2.net6)=0
.ic v(xanisig.xsequencer.xcount_3.net4)={vdd} v(xanisig.xsequencer.xcount_3.net6)=0
.ic v(xanisig.xsequencer.xcount_4.net4)={vdd} v(xanisig.xsequencer.xcount_4.net6)=0
.ic v(xanisig.xsequencer.xcount_5.net4)={vdd} v(xanisig.xsequencer.xcount_5.net6)=0
.ic v(xanisig.xsequencer.xcount_6.net4)={vdd} v(xanisig.xsequencer.xcount_6.net6)=0
.ic v(xanisig.xsequencer.xreleased.net4)={vdd} v(xanisig.xsequencer.xreleased.net6)=0
.ic v(xanisig.xsequencer.xready.net4)={vdd} v(xanisig.xsequencer.xready.net6)=0
* Set READYL as well: the clock gate holds the clock high only while READYL is high, and a
* slave latch left to the operating point can settle low.
.ic v(xanisig.readyl)={vdd}

* The kit's flops on a supply node stopped ngspice with 'timestep too small' (design notes, Wake bench).
* cshunt stands in for the wire capacitance of the drawn logic, rshunt draws 1.2 pA a node at most.
.options method=gear reltol=1e-4 cshunt=2e-15 rshunt=1e12 klu
.save v(ready) v(avdd) i(vavdd) v(xanisig.clamp)

.control
set num_threads=1
tran 5n 3.5u

* READY high and the clamp released through the whole run
meas tran ready_min min v(ready) from=0.1u to=3.5u
meas tran clamp_max max v(xanisig.clamp) from=0.1u to=3.5u
let ready_min_frac = ready_min / v(avdd)[0]
let clamp_max_frac = clamp_max / v(avdd)[0]

* AVDD power at each sign
meas tran positive_avg avg i(vavdd) from=0.5u to=1.5u
meas tran negative_avg avg i(vavdd) from=2.5u to=3.5u
let positive_uw = -1e6 * positive_avg * v(avdd)[0]
let negative_uw = -1e6 * negative_avg * v(avdd)[0]
let both = vector(2)
let both[0] = positive_uw
let both[1] = negative_uw
let active_uw = vecmax(both)
print ready_min_frac clamp_max_frac positive_uw negative_uw active_uw
.endc
