* anisig control logic bench
.include ../cells/anisig.spice
.param vdd=1.2
.param period=62.5n

* PD falls in the middle of the third CLK low phase
* The DC point is taken in power-down, so VDDL starts discharged as after a long PD.
.param pd_fall={2*period+46.875n}

* supply
VAVDD AVDD 0 dc {vdd}
VAVSS AVSS 0 dc 0

* clock, power-down and reset
VCLK DCLK 0 pulse(0 {vdd} 0 1n 1n {period / 2 - 1n} {period})
RCLK DCLK CLK 1k
VPD DPD 0 pwl(0 {vdd} {pd_fall} {vdd} {pd_fall + 1n} 0)
RPD DPD PD 1k
VRST DRST 0 dc {vdd}
RRST DRST RST_N 1k

* power gate, sequencer, clock gate and always-on outputs, as in the macro
XPOWER PD PDI PDB VDDL PDL AVDD AVSS power_gate
XSEQUENCER GCLK RST_N PDL CLAMPL READYL VDDL AVSS sequencer
XCLKGATE GCLK CLK PDI READYL AVDD AVSS sg13g2_or3_1
XOUTPUTS CLAMPL READYL PDL CLAMP READY AVDD AVSS always_on

* wire loads of the macro and the channel
XWGCLK GCLK AVSS cparasitic c=40f
XWCLAMP CLAMP AVSS cparasitic c=30f
XWPDI PDI AVSS cparasitic c=100f
XWPDB PDB AVSS cparasitic c=100f
XWVDDL VDDL AVSS cparasitic c=100f

* gate loads of the channel
* Each stand-in has the summed gate area of the channel's power-down devices of its type
* (bias, buffer, neuron and divider), drawn 1 um long with its channel on the rail that it
* switches against. The neuron clamp is its own device size.
XLPDIN AVSS PDI AVSS AVSS sg13_lv_nmos w=2.6u l=1u ng=1 ad=0.884p as=0.884p pd=5.88u ps=5.88u
XLPDIP AVDD PDI AVDD AVDD sg13_lv_pmos w=13.6u l=1u ng=1 ad=4.624p as=4.624p pd=27.88u ps=27.88u
XLPDBN AVSS PDB AVSS AVSS sg13_lv_nmos w=1.3u l=1u ng=1 ad=0.442p as=0.442p pd=3.28u ps=3.28u
XLPDBP AVDD PDB AVDD AVDD sg13_lv_pmos w=3.4u l=1u ng=1 ad=1.156p as=1.156p pd=7.48u ps=7.48u
XLCLAMP AVSS CLAMP AVSS AVSS sg13_lv_nmos w=2u l=0.2u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
CREADY READY AVSS 50f

* The kit's flops on a supply node stopped ngspice with 'timestep too small' (design notes, Wake bench),
* and the routed netlist did so at fast with 2 fF a node (design notes, Control bench on the routed
* netlist). cshunt gives every node 5 fF, rshunt draws 1.2 pA a node at most.
.options method=gear reltol=1e-4 cshunt=5e-15 rshunt=1e12 klu
.save v(clk) v(pd) v(pdl) v(vddl) v(clamp) v(ready) v(avdd)

.control
set num_threads=1
tran 5n 8.25u

* event times
* A failed measure keeps the value set before it, so each one starts from -1 and is checked.
let level = v(avdd)[0] / 2
let pd_time = -1
let first_edge = -1
let pdl_time = -1
let clamp_time = -1
let ready_time = -1
meas tran pd_time when v(pd)=$&level fall=1
meas tran first_edge when v(clk)=$&level rise=1 td=$&pd_time
meas tran pdl_time when v(pdl)=$&level fall=1 td=$&pd_time
meas tran clamp_time when v(clamp)=$&level fall=last
meas tran ready_time when v(ready)=$&level rise=1 td=$&pd_time
if pd_time < 0 | first_edge < 0 | pdl_time < 0 | clamp_time < 0 | ready_time < 0
  echo "error: PD, CLK, PDL, CLAMP or READY has no edge after PD falls"
  quit 1
end

* clocks from PD's fall, counted as the wake bench counts them
let clamp_clock = floor((clamp_time - first_edge) / 62.5n + 1e-3) + 1
let ready_clocks = floor((ready_time - first_edge) / 62.5n + 1e-3) + 1

* CLAMP low before its release
* The sequencer's CLAMP output is low while VDDL is still down, so any dip after PD's fall
* shows that the always-on gate let go of CLAMP before VDDL was up.
let clamp_glitch_ns = 0
let glitch_fall = -1
let glitch_rise = -1
meas tran glitch_fall when v(clamp)=$&level fall=1 td=$&pd_time
if glitch_fall < 0
  echo "error: CLAMP does not fall after PD"
  quit 1
end
if glitch_fall < clamp_time - 1n
  meas tran glitch_rise when v(clamp)=$&level rise=1 td=$&glitch_fall
  if glitch_rise < 0
    echo "error: CLAMP falls twice with no rise between"
    quit 1
  end
  let clamp_glitch_ns = (glitch_rise - glitch_fall) * 1e9
end

* VDDL while the logic is out of reset
* PDL releases the logic on VDDL's ramp, so the lowest level from PDL's fall is set by that ramp
* unless a clock edge draws VDDL lower. Both parts are printed. The level at PDL's fall is
* interpolated, because a min measure starts at the first time point after it.
let vddl_release_v = -1
let vddl_after_v = -1
let vddl_count_min_v = -1
meas tran vddl_release_v find v(vddl) at=$&pdl_time
meas tran vddl_after_v min v(vddl) from=$&pdl_time to=$&ready_time
meas tran vddl_count_min_v min v(vddl) from=$&first_edge to=$&ready_time
if vddl_release_v < 0 | vddl_after_v < 0 | vddl_count_min_v < 0
  echo "error: no VDDL level between PDL's fall and READY"
  quit 1
end
let vddl_min_v = vddl_after_v
if vddl_release_v < vddl_after_v
  let vddl_min_v = vddl_release_v
end

print clamp_clock ready_clocks clamp_glitch_ns
print vddl_min_v vddl_release_v vddl_count_min_v
.endc
