* anisig bias copy bench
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

* ten synapse NMOS units with their cascodes, drains at SUM's level of 0.45 AVDD through an ammeter
XMU0 NB0 VBN AVSS AVSS sg13_lv_nmos w=0.5u l=16u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMC0 SINK VBNC NB0 AVSS sg13_lv_nmos w=2u l=2u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMU1 NB1 VBN AVSS AVSS sg13_lv_nmos w=0.5u l=16u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMC1 SINK VBNC NB1 AVSS sg13_lv_nmos w=2u l=2u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMU2 NB2 VBN AVSS AVSS sg13_lv_nmos w=0.5u l=16u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMC2 SINK VBNC NB2 AVSS sg13_lv_nmos w=2u l=2u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMU3 NB3 VBN AVSS AVSS sg13_lv_nmos w=0.5u l=16u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMC3 SINK VBNC NB3 AVSS sg13_lv_nmos w=2u l=2u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMU4 NB4 VBN AVSS AVSS sg13_lv_nmos w=0.5u l=16u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMC4 SINK VBNC NB4 AVSS sg13_lv_nmos w=2u l=2u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMU5 NB5 VBN AVSS AVSS sg13_lv_nmos w=0.5u l=16u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMC5 SINK VBNC NB5 AVSS sg13_lv_nmos w=2u l=2u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMU6 NB6 VBN AVSS AVSS sg13_lv_nmos w=0.5u l=16u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMC6 SINK VBNC NB6 AVSS sg13_lv_nmos w=2u l=2u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMU7 NB7 VBN AVSS AVSS sg13_lv_nmos w=0.5u l=16u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMC7 SINK VBNC NB7 AVSS sg13_lv_nmos w=2u l=2u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMU8 NB8 VBN AVSS AVSS sg13_lv_nmos w=0.5u l=16u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMC8 SINK VBNC NB8 AVSS sg13_lv_nmos w=2u l=2u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMU9 NB9 VBN AVSS AVSS sg13_lv_nmos w=0.5u l=16u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMC9 SINK VBNC NB9 AVSS sg13_lv_nmos w=2u l=2u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
VSINK SINK DRAIN dc 0
VDRAIN DRAIN 0 dc {0.45 * vdd}

.options method=gear reltol=1e-4
.save i(vsink)

.control
set num_threads=1
op
* VSINK's current flows from its negative node into the units
let vbn_copy_ua = -1e6 * i(vsink)
let vbn_copy_error_na = 1e9 * abs(i(vsink) + 1u)
print vbn_copy_ua vbn_copy_error_na
.endc
.end
