.subckt thinstep_switches vdda vss
+ swp0 swp1 swp2 swp3 swp4 swp5 swp6 swp7 swp8 swp9 swp10 swp11 swp12 swp13 swp14 swp15 swp16 swp17 swp18
+ swn0 swn1 swn2 swn3 swn4 swn5 swn6 swn7 swn8 swn9 swn10 swn11 swn12 swn13 swn14 swn15 swn16 swn17 swn18
+ tail0 tail1 tail2 tail3 tail4 tail5 tail6 tail7 tail8 tail9 tail10 tail11 tail12 tail13 tail14 tail15 tail16 tail17 tail18
+ outp outn

* LOADS
* 2 um wide for edge-defined matching of the two loads. Each load is drawn as two series segments,
* interleaved with the other load's between two dummies so that both share one centroid. Two segments
* of 3.6 um give the 1.00 kOhm at typical of one 7.47 um device, since each adds a pair of heads.
xrp1 vdda outpmid vss rppd w=2u l=3.6u b=0
xrp2 outpmid outp vss rppd w=2u l=3.6u b=0
xrn1 vdda outnmid vss rppd w=2u l=3.6u b=0
xrn2 outnmid outn vss rppd w=2u l=3.6u b=0

* UNARY PAIRS
* One 0.5 um finger for each unit, so every tail sits near 0.44 V at slow_cold
xmp0 outp swp0 tail0 vss sg13_lv_nmos w=8u l=0.13u ng=16
xmn0 outn swn0 tail0 vss sg13_lv_nmos w=8u l=0.13u ng=16
xmp1 outp swp1 tail1 vss sg13_lv_nmos w=8u l=0.13u ng=16
xmn1 outn swn1 tail1 vss sg13_lv_nmos w=8u l=0.13u ng=16
xmp2 outp swp2 tail2 vss sg13_lv_nmos w=8u l=0.13u ng=16
xmn2 outn swn2 tail2 vss sg13_lv_nmos w=8u l=0.13u ng=16
xmp3 outp swp3 tail3 vss sg13_lv_nmos w=8u l=0.13u ng=16
xmn3 outn swn3 tail3 vss sg13_lv_nmos w=8u l=0.13u ng=16
xmp4 outp swp4 tail4 vss sg13_lv_nmos w=8u l=0.13u ng=16
xmn4 outn swn4 tail4 vss sg13_lv_nmos w=8u l=0.13u ng=16
xmp5 outp swp5 tail5 vss sg13_lv_nmos w=8u l=0.13u ng=16
xmn5 outn swn5 tail5 vss sg13_lv_nmos w=8u l=0.13u ng=16
xmp6 outp swp6 tail6 vss sg13_lv_nmos w=8u l=0.13u ng=16
xmn6 outn swn6 tail6 vss sg13_lv_nmos w=8u l=0.13u ng=16
xmp7 outp swp7 tail7 vss sg13_lv_nmos w=8u l=0.13u ng=16
xmn7 outn swn7 tail7 vss sg13_lv_nmos w=8u l=0.13u ng=16
xmp8 outp swp8 tail8 vss sg13_lv_nmos w=8u l=0.13u ng=16
xmn8 outn swn8 tail8 vss sg13_lv_nmos w=8u l=0.13u ng=16
xmp9 outp swp9 tail9 vss sg13_lv_nmos w=8u l=0.13u ng=16
xmn9 outn swn9 tail9 vss sg13_lv_nmos w=8u l=0.13u ng=16
xmp10 outp swp10 tail10 vss sg13_lv_nmos w=8u l=0.13u ng=16
xmn10 outn swn10 tail10 vss sg13_lv_nmos w=8u l=0.13u ng=16
xmp11 outp swp11 tail11 vss sg13_lv_nmos w=8u l=0.13u ng=16
xmn11 outn swn11 tail11 vss sg13_lv_nmos w=8u l=0.13u ng=16
xmp12 outp swp12 tail12 vss sg13_lv_nmos w=8u l=0.13u ng=16
xmn12 outn swn12 tail12 vss sg13_lv_nmos w=8u l=0.13u ng=16
xmp13 outp swp13 tail13 vss sg13_lv_nmos w=8u l=0.13u ng=16
xmn13 outn swn13 tail13 vss sg13_lv_nmos w=8u l=0.13u ng=16
xmp14 outp swp14 tail14 vss sg13_lv_nmos w=8u l=0.13u ng=16
xmn14 outn swn14 tail14 vss sg13_lv_nmos w=8u l=0.13u ng=16

* BINARY PAIRS
xmp15 outp swp15 tail15 vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xmn15 outn swn15 tail15 vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xmp16 outp swp16 tail16 vss sg13_lv_nmos w=1u l=0.13u ng=2
xmn16 outn swn16 tail16 vss sg13_lv_nmos w=1u l=0.13u ng=2
xmp17 outp swp17 tail17 vss sg13_lv_nmos w=2u l=0.13u ng=4
xmn17 outn swn17 tail17 vss sg13_lv_nmos w=2u l=0.13u ng=4
xmp18 outp swp18 tail18 vss sg13_lv_nmos w=4u l=0.13u ng=8
xmn18 outn swn18 tail18 vss sg13_lv_nmos w=4u l=0.13u ng=8
.ends thinstep_switches
