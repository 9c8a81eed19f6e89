.include thinstep_bias.sp
.include thinstep_array.sp
.include thinstep_drivers.sp
.include thinstep_switches.sp

.subckt thinstep_core vdda vss iref pd clk
+ th0 th1 th2 th3 th4 th5 th6 th7 th8 th9 th10 th11 th12 th13 th14 bn0 bn1 bn2 bn3
+ outp outn

xbias vdda vss iref pd vbias thinstep_bias
xarray vss vbias
+ tail0 tail1 tail2 tail3 tail4 tail5 tail6 tail7 tail8 tail9 tail10 tail11 tail12 tail13 tail14 tail15 tail16 tail17 tail18
+ thinstep_array
xdrivers vdda vss clk
+ th0 th1 th2 th3 th4 th5 th6 th7 th8 th9 th10 th11 th12 th13 th14 bn0 bn1 bn2 bn3
+ swp0 swp1 swp2 swp3 swp4 swp5 swp6 swp7 swp8 swp9 swp10 swp11 swp12 swp13 swp14 swp15 swp16 swp17 swp18
+ swn0 swn1 swn2 swn3 swn4 swn5 swn6 swn7 swn8 swn9 swn10 swn11 swn12 swn13 swn14 swn15 swn16 swn17 swn18
+ thinstep_drivers
xswitches vdda vss
+ swp0 swp1 swp2 swp3 swp4 swp5 swp6 swp7 swp8 swp9 swp10 swp11 swp12 swp13 swp14 swp15 swp16 swp17 swp18
+ swn0 swn1 swn2 swn3 swn4 swn5 swn6 swn7 swn8 swn9 swn10 swn11 swn12 swn13 swn14 swn15 swn16 swn17 swn18
+ tail0 tail1 tail2 tail3 tail4 tail5 tail6 tail7 tail8 tail9 tail10 tail11 tail12 tail13 tail14 tail15 tail16 tail17 tail18
+ outp outn
+ thinstep_switches

* WIRE LOADS
* Estimates until the array is drawn: vbias runs over the whole 18 x 18 site grid.
xcvbias vbias vss cparasitic c=300f
xctail0 tail0 vss cparasitic c=40f
xctail1 tail1 vss cparasitic c=40f
xctail2 tail2 vss cparasitic c=40f
xctail3 tail3 vss cparasitic c=40f
xctail4 tail4 vss cparasitic c=40f
xctail5 tail5 vss cparasitic c=40f
xctail6 tail6 vss cparasitic c=40f
xctail7 tail7 vss cparasitic c=40f
xctail8 tail8 vss cparasitic c=40f
xctail9 tail9 vss cparasitic c=40f
xctail10 tail10 vss cparasitic c=40f
xctail11 tail11 vss cparasitic c=40f
xctail12 tail12 vss cparasitic c=40f
xctail13 tail13 vss cparasitic c=40f
xctail14 tail14 vss cparasitic c=40f
xctail15 tail15 vss cparasitic c=20f
xctail16 tail16 vss cparasitic c=20f
xctail17 tail17 vss cparasitic c=20f
xctail18 tail18 vss cparasitic c=20f
xcoutp outp vss cparasitic c=100f
xcoutn outn vss cparasitic c=100f
.ends thinstep_core
