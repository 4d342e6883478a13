* anisig READY hold bench
.include ../cells/anisig.spice
.include code_steps.spice
.param vdd=1.2
.param trim=3
.include trim_drive.spice
.param code=-60
.param hold=1
.func codea(k) {max(-30, min(30, code))}
.func codeb(k) {code - codea(k)}
.param period=62.5n

* PD falls in the middle of the third CLK low phase
* The DC point is taken in power-down, so VDDL starts discharged as after a long PD.
.param pd_fall={2*period+46.875n}

* supplies and reference
* IREF is off in power-down and starts with PD's fall, in 100 ns.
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

* loads
* READY carries only its own wiring, because a lighter load passes a faster pulse.
XSAMPLE VOUT AVSS cap_cmim w=11.5u l=11.5u

* No node shunt. cshunt slows the logic on VDDL's ramp and hid READY's pulse, and rshunt gives the
* unpowered logic a DC point with every node at 0 V, while READY must hold wherever they start.
* The default trtol stopped at a CLK or PD edge with 'timestep too small'.
.options method=gear reltol=1e-4 trtol=1 klu
.save v(clk) v(pd) v(xanisig.pdl) v(xanisig.readyl) v(xanisig.clamp) v(ready) v(avdd)

.control
set num_threads=1
tran 5n 4.25u

* PD's fall and CLAMP's release
* A failed measure keeps the value set before it, so each one starts from -1 and is checked.
let level = v(avdd)[0] / 2
let pd_time = -1
let first_edge = -1
let clamp_time = -1
meas tran pd_time when v(pd)=$&level fall=1
meas tran first_edge when v(clk)=$&level rise=1 td=$&pd_time
meas tran clamp_time when v(xanisig.clamp)=$&level fall=last
if pd_time < 0 | first_edge < 0 | clamp_time < pd_time
  echo "error: PD, CLK or CLAMP has no edge after PD falls"
  quit 1
end
let clamp_clock = floor((clamp_time - first_edge) / 62.5n + 1e-3) + 1

* READY's highest level while the clamp holds
let ready_peak = -1
meas tran ready_peak max v(ready) from=$&pd_time to=$&clamp_time
if ready_peak < -0.5
  echo "error: no READY level between PD's fall and CLAMP's release"
  quit 1
end
let ready_peak_mv = 1000 * ready_peak

* READYL once PDL lets go
* READYL's highest level from PDL's fall on shows what the logic still passes when the gate opens.
let pdl_time = -1
let readyl_open = -1
meas tran pdl_time when v(xanisig.pdl)=$&level fall=1 td=$&pd_time
if pdl_time < 0
  echo "error: PDL does not fall after PD"
  quit 1
end
meas tran readyl_open max v(xanisig.readyl) from=$&pdl_time to=$&clamp_time
if readyl_open < -0.5
  echo "error: no READYL level between PDL's fall and CLAMP's release"
  quit 1
end
let pdl_delay_ns = 1e9 * (pdl_time - pd_time)
let readyl_open_mv = 1000 * readyl_open
print clamp_clock ready_peak_mv pdl_delay_ns readyl_open_mv
.endc
