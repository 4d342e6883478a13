* Replica bias divider

.subckt divider VBP VB VBN PDI PDB AVDD AVSS

* diode pair
XM5_1 VBP G5 AVDD AVDD sg13_lv_pmos w=1.825u l=10u ng=1 ad=0.6205p as=0.6205p pd=4.33u ps=4.33u $ kp*S5 = kn*S6 with M6 at 30 um, about 1 uA at typ
XM5_2 VBP G5 AVDD AVDD sg13_lv_pmos w=1.825u l=10u ng=1 ad=0.6205p as=0.6205p pd=4.33u ps=4.33u $ finger of M5, as XM5_1
XM5_3 VBP G5 AVDD AVDD sg13_lv_pmos w=1.825u l=10u ng=1 ad=0.6205p as=0.6205p pd=4.33u ps=4.33u $ finger of M5, as XM5_1
XM5_4 VBP G5 AVDD AVDD sg13_lv_pmos w=1.825u l=10u ng=1 ad=0.6205p as=0.6205p pd=4.33u ps=4.33u $ finger of M5, as XM5_1
XM6_1 VBN G6 AVSS AVSS sg13_lv_nmos w=1.125u l=30u ng=1 ad=0.3825p as=0.3825p pd=2.93u ps=2.93u $ 30 um long because M4 and M6 set most of the centre offset
XM6_2 VBN G6 AVSS AVSS sg13_lv_nmos w=1.125u l=30u ng=1 ad=0.3825p as=0.3825p pd=2.93u ps=2.93u $ finger of M6, as XM6_1

* knee gap
* The gap takes the part of AVDD above both thresholds that would otherwise be overdrive, so M3
* and M4 stay saturated at ff and hot, and it spreads the follower gates in proportion to the
* divider current.
XRGP VBP VB AVSS rppd w=0.5u l=40.4u b=4 $ 5 legs as the slope resistors, 105 kOhm at typ
XRGN VB VBN AVSS rppd w=0.5u l=40.4u b=6 $ 7 legs, so that VB sits at AVDD/2 at typ

* diode switches
XMG5N G5 PDB VBP AVSS sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ carries no DC current
XMG5P G5 PDI VBP AVDD sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ carries no DC current
XMG6N G6 PDB VBN AVSS sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ carries no DC current
XMG6P G6 PDI VBN AVDD sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ carries no DC current

* power-down pulls
XMP5 G5 PDB AVDD AVDD sg13_lv_pmos w=0.3u l=0.3u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u $ holds a gate node only
XMP6 G6 PDI AVSS AVSS sg13_lv_nmos w=0.3u l=0.3u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u $ holds a gate node only

.ends
