* anisig synapse cell bench
.include ../cells/bias.spice
.include ../cells/power_gate.spice
.param vdd=1.2

* supplies and reference
VAVDD AVDD 0 dc {vdd}
VAVSS AVSS 0 dc 0
IIREF 0 IREF dc 1u
RIREF IREF 0 1g
CIREF IREF 0 1p

* power-down low
VPD DPD 0 dc 0
RPD DPD PD 1k

XPOWER PD PDI PDB VDDL PDL AVDD AVSS power_gate
XBIAS IREF PDI PDB VBN VBNC VBP VBPC VBA VBQ VREFS AVDD AVSS bias

* X and W3 to W0 high; W4 low on the sinking synapse (+15) and high on the sourcing one (-15)
VHIGH DHIGH 0 dc {vdd}
VLOW DLOW 0 dc 0
RX DHIGH X 1k
RW3 DHIGH W3 1k
RW2 DHIGH W2 1k
RW1 DHIGH W1 1k
RW0 DHIGH W0 1k
RSIGNP DLOW W4P 1k
RSIGNN DHIGH W4N 1k

* Each SUM is held at 0.45 AVDD, where the bias's VREFS divider sets the buffer's input, through
* 1 kOhm, which moves it by 1.5 mV at full scale.
VSUMP DSUMP 0 dc {0.45 * vdd}
RSUMP DSUMP SUMP 1k
VSUMN DSUMN 0 dc {0.45 * vdd}
RSUMN DSUMN SUMN 1k

XSINK X W4P W3 W2 W1 W0 SUMP VBN VBNC VBP VBPC VDDL AVDD AVSS synapse
XSOURCE X W4N W3 W2 W1 W0 SUMN VBN VBNC VBP VBPC VDDL AVDD AVSS synapse

.options method=gear
.save i(vsump) i(vsumn) v(sump) v(sumn) v(vrefs)

.control
set num_threads=1
op

* the sink draws its current out of VSUMP, the source pushes its current into VSUMN
let sink_na = -1e9 * i(vsump)
let source_na = 1e9 * i(vsumn)
let sink_error_na = abs(sink_na - 1500)
let source_error_na = abs(source_na - 1500)
let errors = vector(2)
let errors[0] = sink_error_na
let errors[1] = source_error_na
let max_error_na = vecmax(errors)
let sum_offset_mv = 1000 * (v(sump) - v(vrefs))
echo "sink_na = $&sink_na"
echo "source_na = $&source_na"
echo "sink_error_na = $&sink_error_na"
echo "source_error_na = $&source_error_na"
echo "max_error_na = $&max_error_na"
echo "sum_offset_mv = $&sum_offset_mv"
.endc
.end
