* Resistive-type sigmoidal neuron

.subckt neuron VOUT VBP VBN CLAMP TRIM2 TRIM1 TRIM0 PDI PDB AVDD AVSS

* centre pair
* The layout interdigitates each M3 finger with one of M5 and each M4 finger
* with one of M6, so these fingers must stay the same as the divider's.
XM3_1 VOUT GP AVDD AVDD sg13_lv_pmos w=1.825u l=10u ng=1 ad=0.6205p as=0.6205p pd=4.33u ps=4.33u $ replica of M5, about 1 uA at typ
XM3_2 VOUT GP AVDD AVDD sg13_lv_pmos w=1.825u l=10u ng=1 ad=0.6205p as=0.6205p pd=4.33u ps=4.33u $ finger of M3, as XM3_1
XM3_3 VOUT GP AVDD AVDD sg13_lv_pmos w=1.825u l=10u ng=1 ad=0.6205p as=0.6205p pd=4.33u ps=4.33u $ finger of M3, as XM3_1
XM3_4 VOUT GP AVDD AVDD sg13_lv_pmos w=1.825u l=10u ng=1 ad=0.6205p as=0.6205p pd=4.33u ps=4.33u $ finger of M3, as XM3_1
XM4_1 VOUT GN AVSS AVSS sg13_lv_nmos w=1.125u l=30u ng=1 ad=0.3825p as=0.3825p pd=2.93u ps=2.93u $ replica of M6, 30 um long for matching, W/L of 0.75u/10u
XM4_2 VOUT GN AVSS AVSS sg13_lv_nmos w=1.125u l=30u ng=1 ad=0.3825p as=0.3825p pd=2.93u ps=2.93u $ finger of M4, as XM4_1

* knee followers
XM1 AVSS GP VOUT AVDD sg13_lv_pmos w=0.292u l=0.3u ng=1 ad=0.09928p as=0.09928p pd=1.264u ps=1.264u $ 3*S1 = 4*S3, short for a late upper knee
* M2 is five short devices in series (W/L 0.15, twice that of M4). Keep the segments
* short, because their halo threshold holds the lower knee near 0.1 AVDD, and one
* 0.15/1 device turns on 0.2 V early.
XM2A M2N1 GN VOUT AVSS sg13_lv_nmos w=0.15u l=0.2u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u $ segment of S2 = 2*S4
XM2B M2N2 GN M2N1 AVSS sg13_lv_nmos w=0.15u l=0.2u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u $ segment of S2 = 2*S4
XM2C M2N3 GN M2N2 AVSS sg13_lv_nmos w=0.15u l=0.2u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u $ segment of S2 = 2*S4
XM2D M2N4 GN M2N3 AVSS sg13_lv_nmos w=0.15u l=0.2u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u $ segment of S2 = 2*S4
XM2E AVDD GN M2N4 AVSS sg13_lv_nmos w=0.15u l=0.2u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u $ segment of S2 = 2*S4

* slope resistors
* Each side is 2R of rppd in legs of 40.4 um, 0.04 of 2R a leg: 19 fixed legs and 2, 4 and 8
* legs switched by TRIM0 to TRIM2. A switch that is on shorts its segment, so TRIM = 011 gives 25
* legs and codes 0 to 7 give 0.76 to 1.32 of 2R. 2R is about 520 kOhm at typ, set for equal
* transfer error at slow and fast at TRIM = 011.
XRU0 RTOP RU1 AVSS rppd w=0.5u l=40.4u b=1 $ 2 legs, next to the rail so that its switch sees the rail's drive
XRU1 RU1 RU2 AVSS rppd w=0.5u l=40.4u b=3 $ 4 legs
XRU2 RU2 RU3 AVSS rppd w=0.5u l=40.4u b=7 $ 8 legs
XRUF RU3 VOUT AVSS rppd w=0.5u l=40.4u b=18 $ 19 legs, matched to XRDF
XRDF VOUT RD3 AVSS rppd w=0.5u l=40.4u b=18 $ 19 legs, matched to XRUF
XRD2 RD3 RD2 AVSS rppd w=0.5u l=40.4u b=7 $ 8 legs, matched to XRU2
XRD1 RD2 RD1 AVSS rppd w=0.5u l=40.4u b=3 $ 4 legs, matched to XRU1
XRD0 RD1 AVSS AVSS rppd w=0.5u l=40.4u b=1 $ 2 legs, matched to XRU0
XMRS RTOP PDI AVDD AVDD sg13_lv_pmos w=4u l=0.2u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u $ about 0.2% of 2R, so the Thevenin centre stays at AVDD/2

* trim switches
* In power-down XMRS opens the chain above them, so no switch leaks from a rail.
XMSU0 RTOP TRIM0 RU1 AVDD sg13_lv_pmos w=3u l=0.13u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u $ on at TRIM0 low, 1.9 kOhm (0.3 % of 2R) at slow, 4.7 nA off at fast
XMSU1 RU1 TRIM1 RU2 AVDD sg13_lv_pmos w=3u l=0.13u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u $ on at TRIM1 low, 1.9 kOhm (0.3 % of 2R) at slow, 4.7 nA off at fast
XMSU2 RU2 TRIM2 RU3 AVDD sg13_lv_pmos w=3u l=0.13u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u $ on at TRIM2 low, 1.9 kOhm (0.3 % of 2R) at slow, 4.7 nA off at fast
XMSD2 RD3 TRIMB2 RD2 AVSS sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ on at TRIM2 low, 2.5 kOhm (0.4 % of 2R) at slow, 0.7 nA off at fast
XMSD1 RD2 TRIMB1 RD1 AVSS sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ on at TRIM1 low, 2.5 kOhm (0.4 % of 2R) at slow, 0.7 nA off at fast
XMSD0 RD1 TRIMB0 AVSS AVSS sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ on at TRIM0 low, 2.5 kOhm (0.4 % of 2R) at slow, 0.7 nA off at fast

* trim inverters
XMIP0 TRIMB0 TRIM0 AVDD AVDD sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u $ static input, 1.6 nA at fast with TRIM0 high
XMIN0 TRIMB0 TRIM0 AVSS AVSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u $ static input, under 1 nA at fast with TRIM0 low
XMIP1 TRIMB1 TRIM1 AVDD AVDD sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u $ as XMIP0
XMIN1 TRIMB1 TRIM1 AVSS AVSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u $ as XMIN0
XMIP2 TRIMB2 TRIM2 AVDD AVDD sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u $ as XMIP0
XMIN2 TRIMB2 TRIM2 AVSS AVSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u $ as XMIN0

* gate switches
XMGNN GN PDB VBN AVSS sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ carries no DC current
XMGNP GN PDI VBN AVDD sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ carries no DC current
XMGPN GP PDB VBP AVSS sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ carries no DC current
XMGPP GP PDI VBP AVDD sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ carries no DC current

* power-down pulls
XMPN GN PDI AVSS AVSS sg13_lv_nmos w=0.3u l=0.3u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u $ holds a gate node only
XMPP GP PDB AVDD AVDD sg13_lv_pmos w=0.3u l=0.3u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u $ holds a gate node only

* output clamp
XMCL VOUT CLAMP AVSS AVSS sg13_lv_nmos w=2u l=0.2u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ under 5 mV against the active neuron, low leakage when off

.ends
