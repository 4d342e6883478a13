* class-AB current buffer

.subckt buffer_amp SUM VREFS AOUT VBA VBQ PDI PDB AVDD AVSS

* tail
XMT tail VBQ tailsw AVSS sg13_lv_nmos w=1u l=2u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ 1 uA tail, copy of the VBQ reference
XMTS tailsw PDB AVSS AVSS sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ tail off in power-down

* input pair
XM1A load VREFS tail AVSS sg13_lv_nmos w=10u l=4u ng=1 ad=3.4p as=3.4p pd=20.68u ps=20.68u $ weak inversion for gm, 4 um long for gain
XM1B load VREFS tail AVSS sg13_lv_nmos w=10u l=4u ng=1 ad=3.4p as=3.4p pd=20.68u ps=20.68u $ weak inversion for gm, 4 um long for gain
XM2A AOUT SUM tail AVSS sg13_lv_nmos w=10u l=4u ng=1 ad=3.4p as=3.4p pd=20.68u ps=20.68u $ weak inversion for gm, 4 um long for gain
XM2B AOUT SUM tail AVSS sg13_lv_nmos w=10u l=4u ng=1 ad=3.4p as=3.4p pd=20.68u ps=20.68u $ weak inversion for gm, 4 um long for gain

* mirror load
XMLS loadsup PDI AVDD AVDD sg13_lv_pmos w=2u l=0.5u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ long to keep power-down leakage low
XM3 load load loadsup AVDD sg13_lv_pmos w=2u l=4u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ 0.5 uA, long for output resistance
XM4 AOUT load loadsup AVDD sg13_lv_pmos w=2u l=4u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ 0.5 uA, long for output resistance

* compensation
XCC AOUT AVSS cap_cmim w=26u l=26u $ about 1 pF, sets the loop crossover near 1.2 MHz

.ends buffer_amp


.subckt buffer_stage AOUT SUM VOUT VBA VBQ PDI PDB AVDD AVSS

* class-AB battery
* The battery runs at about 0.5 uA from stacked copies to raise the resistance
* at AOUT, because the sink's low output resistance otherwise halves the gain.
XMBSS battsw PDI AVDD AVDD sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ source off in power-down
XMBS1 battsrc VBA battsw AVDD sg13_lv_pmos w=2u l=2u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ two VBA copies in series give about 0.5 uA
XMBS2 AOUT VBA battsrc AVDD sg13_lv_pmos w=2u l=2u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ two VBA copies in series give about 0.5 uA
XMRN AOUT AOUT midn AVSS sg13_lv_nmos w=120u l=0.5u ng=12 ad=40.8p as=40.8p pd=240.68u ps=240.68u $ 6 times XMN, sets the idle current with XMRP
XMRS mid PDI midn mid sg13_lv_pmos w=20u l=0.5u ng=2 ad=6.8p as=6.8p pd=40.68u ps=40.68u $ long, cuts the battery leakage path in power-down
XMRP GP GP mid mid sg13_lv_pmos w=80u l=0.3u ng=8 ad=27.2p as=27.2p pd=160.68u ps=160.68u $ an eighth of the follower width
XMBK2 GP VBQ battsnk AVSS sg13_lv_nmos w=1u l=2u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ two VBQ copies in series give about 0.5 uA
XMBK1 battsnk VBQ battsw2 AVSS sg13_lv_nmos w=1u l=2u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ two VBQ copies in series give about 0.5 uA
XMBKS battsw2 PDB AVSS AVSS sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ sink off in power-down

* followers
* XMP sits in its own n-well tied to SUM.
XMN DP AOUT SUM AVSS sg13_lv_nmos w=20u l=0.5u ng=2 ad=6.8p as=6.8p pd=40.68u ps=40.68u $ moderate width keeps Vds(sat) near 0.09 V at 6 uA, slow
XMPA DN GP SUM SUM sg13_lv_pmos w=160u l=0.3u ng=16 ad=54.4p as=54.4p pd=320.68u ps=320.68u $ very wide so the gate stays above 0.1 V at -6 uA, slow
XMPB DN GP SUM SUM sg13_lv_pmos w=160u l=0.3u ng=16 ad=54.4p as=54.4p pd=320.68u ps=320.68u $ very wide so the gate stays above 0.1 V at -6 uA, slow
XMPC DN GP SUM SUM sg13_lv_pmos w=160u l=0.3u ng=16 ad=54.4p as=54.4p pd=320.68u ps=320.68u $ very wide so the gate stays above 0.1 V at -6 uA, slow
XMPD DN GP SUM SUM sg13_lv_pmos w=160u l=0.3u ng=16 ad=54.4p as=54.4p pd=320.68u ps=320.68u $ very wide so the gate stays above 0.1 V at -6 uA, slow

* upper mirror
XMUD1 DP DP AVDD AVDD sg13_lv_pmos w=40u l=4u ng=4 ad=13.6p as=13.6p pd=80.68u ps=80.68u $ wide for headroom, 4 um long for copy accuracy
XMUD2 DP DP AVDD AVDD sg13_lv_pmos w=40u l=4u ng=4 ad=13.6p as=13.6p pd=80.68u ps=80.68u $ wide for headroom, 4 um long for copy accuracy
XMUD3 DP DP AVDD AVDD sg13_lv_pmos w=40u l=4u ng=4 ad=13.6p as=13.6p pd=80.68u ps=80.68u $ wide for headroom, 4 um long for copy accuracy
XMUD4 DP DP AVDD AVDD sg13_lv_pmos w=40u l=4u ng=4 ad=13.6p as=13.6p pd=80.68u ps=80.68u $ wide for headroom, 4 um long for copy accuracy
XMUO1 VOUT DP AVDD AVDD sg13_lv_pmos w=40u l=4u ng=4 ad=13.6p as=13.6p pd=80.68u ps=80.68u $ matches the diode line for line
XMUO2 VOUT DP AVDD AVDD sg13_lv_pmos w=40u l=4u ng=4 ad=13.6p as=13.6p pd=80.68u ps=80.68u $ matches the diode line for line
XMUO3 VOUT DP AVDD AVDD sg13_lv_pmos w=40u l=4u ng=4 ad=13.6p as=13.6p pd=80.68u ps=80.68u $ matches the diode line for line
XMUO4 VOUT DP AVDD AVDD sg13_lv_pmos w=40u l=4u ng=4 ad=13.6p as=13.6p pd=80.68u ps=80.68u $ matches the diode line for line

* lower mirror
* The NMOS output resistance is too low for a plain mirror, so the output
* cascode gate GC is regulated to hold OUTB at DNB. The diode-side cascode may
* drop out of saturation at idle (fast corner); the regulator still matches Vds.
XMLC1 DN VBQ DNB AVSS sg13_lv_nmos w=16u l=2u ng=2 ad=5.44p as=5.44p pd=32.68u ps=32.68u $ sets the bottom Vds near 0.07 V at 6 uA
XMLB1A DNB DN AVSS AVSS sg13_lv_nmos w=8u l=4u ng=2 ad=2.72p as=2.72p pd=16.68u ps=16.68u $ W/L kept at 4 times the area, halving the Vt spread that sets most of the centre sigma
XMLB1B DNB DN AVSS AVSS sg13_lv_nmos w=8u l=4u ng=2 ad=2.72p as=2.72p pd=16.68u ps=16.68u $ W/L kept at 4 times the area, halving the Vt spread that sets most of the centre sigma
XMLB1C DNB DN AVSS AVSS sg13_lv_nmos w=8u l=4u ng=2 ad=2.72p as=2.72p pd=16.68u ps=16.68u $ W/L kept at 4 times the area, halving the Vt spread that sets most of the centre sigma
XMLB1D DNB DN AVSS AVSS sg13_lv_nmos w=8u l=4u ng=2 ad=2.72p as=2.72p pd=16.68u ps=16.68u $ W/L kept at 4 times the area, halving the Vt spread that sets most of the centre sigma
XMLB2A OUTB DN AVSS AVSS sg13_lv_nmos w=8u l=4u ng=2 ad=2.72p as=2.72p pd=16.68u ps=16.68u $ matches the diode side line for line
XMLB2B OUTB DN AVSS AVSS sg13_lv_nmos w=8u l=4u ng=2 ad=2.72p as=2.72p pd=16.68u ps=16.68u $ matches the diode side line for line
XMLB2C OUTB DN AVSS AVSS sg13_lv_nmos w=8u l=4u ng=2 ad=2.72p as=2.72p pd=16.68u ps=16.68u $ matches the diode side line for line
XMLB2D OUTB DN AVSS AVSS sg13_lv_nmos w=8u l=4u ng=2 ad=2.72p as=2.72p pd=16.68u ps=16.68u $ matches the diode side line for line
XMLC2A VOUT GC OUTB AVSS sg13_lv_nmos w=8u l=3u ng=2 ad=2.72p as=2.72p pd=16.68u ps=16.68u $ narrow, so GC clears XMGL2's saturation at code +60, fast; 3 um long for the gate load that the regulator's margin needs
XMLC2B VOUT GC OUTB AVSS sg13_lv_nmos w=8u l=3u ng=2 ad=2.72p as=2.72p pd=16.68u ps=16.68u $ narrow, so GC clears XMGL2's saturation at code +60, fast; 3 um long for the gate load that the regulator's margin needs
XMLC2C VOUT GC OUTB AVSS sg13_lv_nmos w=8u l=3u ng=2 ad=2.72p as=2.72p pd=16.68u ps=16.68u $ narrow, so GC clears XMGL2's saturation at code +60, fast; 3 um long for the gate load that the regulator's margin needs
XMLC2D VOUT GC OUTB AVSS sg13_lv_nmos w=8u l=3u ng=2 ad=2.72p as=2.72p pd=16.68u ps=16.68u $ narrow, so GC clears XMGL2's saturation at code +60, fast; 3 um long for the gate load that the regulator's margin needs

* cascode regulator
XMGT gtailsw PDI AVDD AVDD sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ regulator off in power-down
XMGS gtail VBA gtailsw AVDD sg13_lv_pmos w=2u l=2u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ 1 uA tail, copy of the VBA reference
XMGA gdiode DNB gtail AVDD sg13_lv_pmos w=5u l=0.5u ng=1 ad=1.7p as=1.7p pd=10.68u ps=10.68u $ small gate on OUTB holds the regulator margin at code +60, slow; body at AVDD
XMGB GC OUTB gtail AVDD sg13_lv_pmos w=5u l=0.5u ng=1 ad=1.7p as=1.7p pd=10.68u ps=10.68u $ small gate on OUTB holds the regulator margin at code +60, slow; body at AVDD
XMGL1 gdiode gdiode AVSS AVSS sg13_lv_nmos w=2u l=4u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ W/L of the VBQ reference, 8 um2 for a lower regulator offset
XMGL2 GC gdiode AVSS AVSS sg13_lv_nmos w=2u l=4u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ W/L of the VBQ reference, 8 um2 for a lower regulator offset

* minimum current of each half
* Each mirror carries one VBA copy's current on top of its follower's, so neither half idles
* at full code. Both copies hang on the VBA line, so its error cancels at VOUT. The sink on DP
* is a cascoded mirror of XMFR, because a plain NMOS copy of VBQ moves by about 20 % between
* its diode's Vds and DP.
XMFRS floorsw1 PDI AVDD AVDD sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ reference off in power-down
XMFR floorcas VBA floorsw1 AVDD sg13_lv_pmos w=4u l=6u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u $ about 0.65 uA, enough for the regulator at code +60, fast
XMFC floorcas floorcas floormid AVSS sg13_lv_nmos w=4u l=2u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u $ cascode diode, wide so XMFR keeps 0.4 V at slow
XMFD floormid floormid floorsw3 AVSS sg13_lv_nmos w=8u l=16u ng=2 ad=2.72p as=2.72p pd=16.68u ps=16.68u $ W/L of XMQ; 128 um2 keeps its mismatch to XMFK near 1 %
XMFDS floorsw3 PDB AVSS AVSS sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ as XMFKS, so both legs see the same drop
XMFKC DP floorcas floorsink AVSS sg13_lv_nmos w=4u l=2u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u $ as XMFC, holds XMFK at the Vds of XMFD
XMFK floorsink floormid floorsw4 AVSS sg13_lv_nmos w=8u l=16u ng=2 ad=2.72p as=2.72p pd=16.68u ps=16.68u $ as XMFD, the upper half's minimum
XMFKS floorsw4 PDB AVSS AVSS sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ short, cuts the sink's 9 nA from DP in power-down, fast
XMFSS floorsw2 PDI AVDD AVDD sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ as XMFRS
XMFS DN VBA floorsw2 AVDD sg13_lv_pmos w=4u l=6u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u $ as XMFR, the lower half's minimum

* power-down pulls
* Follower gates go to their rails. XMLS and XMRS open the two paths that pulls
* on AOUT and GP would otherwise feed.
XMPDN AOUT PDI AVSS AVSS sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ NMOS follower gate to AVSS
XMPDP GP PDB AVDD AVDD sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ PMOS follower gate to AVDD
XMPDU DP PDB AVDD AVDD sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ upper mirror gates to AVDD
XMPDL DN PDI AVSS AVSS sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ lower mirror gates to AVSS
XMPDC GC PDI AVSS AVSS sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ output cascode gate to AVSS
XMPDF floorcas PDI AVSS AVSS sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ sink mirror gates to AVSS

.ends buffer_stage


.subckt buffer SUM VREFS VOUT VBA VBQ PDI PDB AVDD AVSS
Xamp SUM VREFS AOUT VBA VBQ PDI PDB AVDD AVSS buffer_amp
Xstage AOUT SUM VOUT VBA VBQ PDI PDB AVDD AVSS buffer_stage
.ends buffer
