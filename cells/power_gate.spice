* anisig power gate

.subckt power_gate PD PDI PDB VDDL PDL AVDD AVSS

* PD input buffer
* 0.2 um gates on every always-on device: a third of the 0.13 um leakage at ff, 85 C
XMP1 PDN PD AVDD AVDD sg13_lv_pmos w=0.6u l=0.2u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u $ first stage, small input load
XMN1 PDN PD AVSS AVSS sg13_lv_nmos w=0.3u l=0.2u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u $ first stage
XMP2 PDI PDN AVDD AVDD sg13_lv_pmos w=2u l=0.2u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ drives the header and about 0.3 pF of switch gates
XMN2 PDI PDN AVSS AVSS sg13_lv_nmos w=1u l=0.2u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ edge under 2 ns into 0.3 pF
XMP3 PDB PDI AVDD AVDD sg13_lv_pmos w=2u l=0.2u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ drives about 0.3 pF of switch gates
XMN3 PDB PDI AVSS AVSS sg13_lv_nmos w=1u l=0.2u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ as XMP3

* VDDL header
* The MIM capacitor carries the clock-edge charge of the logic, so the header is kept narrow: a wider one leaks more in power-down.
XMH1 VDDL PDI AVDD AVDD sg13_lv_pmos w=3u l=0.2u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u $ 6 um header, 0.2 um long against leakage
XMH2 VDDL PDI AVDD AVDD sg13_lv_pmos w=3u l=0.2u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u $ 6 um header, 0.2 um long against leakage
XMD VDDL PDI AVSS AVSS sg13_lv_nmos w=0.5u l=0.2u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ holds VDDL at AVSS in power-down, so no gate on it floats
XCL VDDL AVSS cap_cmim w=20u l=20u $ about 0.6 pF, holds VDDL through clock edges

* logic reset until VDDL is up
* PDL = NAND(VDDL, PDB): the weak VDDL input device trips at about 0.6 to 0.7 AVDD.
XMP4 PDL VDDL AVDD AVDD sg13_lv_pmos w=1u l=0.2u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ strong pull-up moves the trip point up
XMP5 PDL PDB AVDD AVDD sg13_lv_pmos w=1u l=0.2u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ PDL high in power-down
XMN4 PDL VDDL NPDL AVSS sg13_lv_nmos w=0.3u l=0.5u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u $ weak, long: trips late on the VDDL ramp
XMN5 NPDL PDB AVSS AVSS sg13_lv_nmos w=0.3u l=0.2u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u $ series device of the NAND

.ends power_gate
