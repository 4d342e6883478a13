* Replica bias divider

.subckt divider VB PDI PDB AVDD AVSS

* diode pair
XM5_1 VB G5 AVDD AVDD sg13_lv_pmos w=1.825u l=10u ng=1 ad=0.6205p as=0.6205p pd=4.33u ps=4.33u $ kp*S5 = kn*S6 at 10 um, VB = AVDD/2 at typ
XM5_2 VB G5 AVDD AVDD sg13_lv_pmos w=1.825u l=10u ng=1 ad=0.6205p as=0.6205p pd=4.33u ps=4.33u $ finger of M5, as XM5_1
XM5_3 VB G5 AVDD AVDD sg13_lv_pmos w=1.825u l=10u ng=1 ad=0.6205p as=0.6205p pd=4.33u ps=4.33u $ finger of M5, as XM5_1
XM5_4 VB G5 AVDD AVDD sg13_lv_pmos w=1.825u l=10u ng=1 ad=0.6205p as=0.6205p pd=4.33u ps=4.33u $ finger of M5, as XM5_1
XM6_1 VB G6 AVSS AVSS sg13_lv_nmos w=0.75u l=10u ng=1 ad=0.255p as=0.255p pd=2.18u ps=2.18u $ 2 uA at typ, long for matching to M4

* diode switches
XMG5N G5 PDB VB AVSS sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ carries no DC current
XMG5P G5 PDI VB AVDD sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ carries no DC current
XMG6N G6 PDB VB AVSS sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ carries no DC current
XMG6P G6 PDI VB AVDD sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ carries no DC current

* power-down pulls
XMP5 G5 PDB AVDD AVDD sg13_lv_pmos w=0.3u l=0.3u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u $ holds a gate node only
XMP6 G6 PDI AVSS AVSS sg13_lv_nmos w=0.3u l=0.3u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u $ holds a gate node only

.ends
