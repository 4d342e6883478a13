* anisig power gate leakage bench
.param vdd=1.2

* supplies
VAVDD AVDD 0 dc {vdd}
VAVSS AVSS 0 dc 0

* PD rises after VDDL is up, then holds
VPD DPD 0 pwl(0 0 100n 0 101n {vdd})
RPD DPD PD 1k

XPOWER PD PDI PDB VDDL PDL AVDD AVSS power_gate

.options method=gear reltol=1e-4
.save i(vavdd)

.control
set num_threads=1
tran 2n 2u

* average over the last microsecond, VDDL long discharged
meas tran supply_avg avg i(vavdd) from=1u to=2u
let supply_na = -1e9 * supply_avg
print supply_na
.endc
.end
