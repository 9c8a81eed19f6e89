Driver skew: switch-gate crossings of the drawn drivers for the 0 to 255 and 127 to 128 changes

* INCLUDE
.include ../design/thinstep_drivers.sp
.include ../design/thinstep_switches.sp
.include ../design/thinstep_array.sp
.include include/reference.sp

* PARAMETERS
.param vdd=1.2 vddd=1.2
.param period=20n edge=100p

* SUPPLIES
vdda vdda 0 {vdd}
vddd vddd 0 {vddd}
vsup vsup 0 {vdd}

* ARRAY BIAS
* The bench reference's 10 uA into eight array units sets 1.25 uA a unit, so every tail sits at its
* operating point under the switches.
xreference vdda vsup 0 vbias thinstep_reference
xdiode0 vbias vbias 0 thinstep_tst
xdiode1 vbias vbias 0 thinstep_tst
xdiode2 vbias vbias 0 thinstep_tst
xdiode3 vbias vbias 0 thinstep_tst
xdiode4 vbias vbias 0 thinstep_tst
xdiode5 vbias vbias 0 thinstep_tst
xdiode6 vbias vbias 0 thinstep_tst
xdiode7 vbias vbias 0 thinstep_tst

* ARRAY, SWITCHES AND NEXT STAGE
xarray 0 vbias tail0 tail1 tail2 tail3 tail4 tail5 tail6 tail7 tail8 tail9 tail10 tail11 tail12 tail13 tail14
+ tail15 tail16 tail17 tail18
+ thinstep_array
xswitches vdda 0
+ swp0 swp1 swp2 swp3 swp4 swp5 swp6 swp7 swp8 swp9 swp10 swp11 swp12 swp13 swp14 swp15 swp16 swp17 swp18
+ swn0 swn1 swn2 swn3 swn4 swn5 swn6 swn7 swn8 swn9 swn10 swn11 swn12 swn13 swn14 swn15 swn16 swn17 swn18
+ tail0 tail1 tail2 tail3 tail4 tail5 tail6 tail7 tail8 tail9 tail10 tail11 tail12 tail13 tail14 tail15 tail16
+ tail17 tail18
+ outp outn thinstep_switches
xloadp outp 0 cap_cmim w=25.75u l=25.75u
xloadn outn 0 cap_cmim w=25.75u l=25.75u

* DRIVERS
xdrivers vdda 0 clk
+ th0 th1 th2 th3 th4 th5 th6 th7 th8 th9 th10 th11 th12 th13 th14 bn0 bn1 bn2 bn3
+ swp0 swp1 swp2 swp3 swp4 swp5 swp6 swp7 swp8 swp9 swp10 swp11 swp12 swp13 swp14 swp15 swp16 swp17 swp18
+ swn0 swn1 swn2 swn3 swn4 swn5 swn6 swn7 swn8 swn9 swn10 swn11 swn12 swn13 swn14 swn15 swn16 swn17 swn18
+ thinstep_drivers

* STIMULUS
* The clock falls at 20, 40, 60, 80 and 100 ns, and the codes reach the buffers 15 ns before a falling
* edge: 0 until 45 ns, 255, 127 from 65 ns and 128 from 85 ns. Edges at 20 and 40 ns write code 0 into
* every latch, and the changes at 60 ns (0 to 255) and 100 ns (127 to 128) are measured. The masters
* take each new code at the rising edges at 50, 70 and 90 ns while the slaves hold the last one, so the
* switch gates of those cells show what the master's change couples into a held pair.
xbufclk clk clksource vddd 0 sg13g2_buf_4
vclock clksource 0 pulse(0 {vddd} 10n {edge} {edge} {period/2-edge} {period})
xbufth0 th0 th0_in vddd 0 sg13g2_buf_1
xbufth1 th1 th1_in vddd 0 sg13g2_buf_1
xbufth2 th2 th2_in vddd 0 sg13g2_buf_1
xbufth3 th3 th3_in vddd 0 sg13g2_buf_1
xbufth4 th4 th4_in vddd 0 sg13g2_buf_1
xbufth5 th5 th5_in vddd 0 sg13g2_buf_1
xbufth6 th6 th6_in vddd 0 sg13g2_buf_1
xbufth7 th7 th7_in vddd 0 sg13g2_buf_1
xbufth8 th8 th8_in vddd 0 sg13g2_buf_1
xbufth9 th9 th9_in vddd 0 sg13g2_buf_1
xbufth10 th10 th10_in vddd 0 sg13g2_buf_1
xbufth11 th11 th11_in vddd 0 sg13g2_buf_1
xbufth12 th12 th12_in vddd 0 sg13g2_buf_1
xbufth13 th13 th13_in vddd 0 sg13g2_buf_1
xbufth14 th14 th14_in vddd 0 sg13g2_buf_1
xbufbn0 bn0 bn0_in vddd 0 sg13g2_buf_1
xbufbn1 bn1 bn1_in vddd 0 sg13g2_buf_1
xbufbn2 bn2 bn2_in vddd 0 sg13g2_buf_1
xbufbn3 bn3 bn3_in vddd 0 sg13g2_buf_1
vth0 th0_in 0 pwl(0 0 45n 0 {45n+edge} {vddd})
vth1 th1_in 0 pwl(0 0 45n 0 {45n+edge} {vddd})
vth2 th2_in 0 pwl(0 0 45n 0 {45n+edge} {vddd})
vth3 th3_in 0 pwl(0 0 45n 0 {45n+edge} {vddd})
vth4 th4_in 0 pwl(0 0 45n 0 {45n+edge} {vddd})
vth5 th5_in 0 pwl(0 0 45n 0 {45n+edge} {vddd})
vth6 th6_in 0 pwl(0 0 45n 0 {45n+edge} {vddd})
vth7 th7_in 0 pwl(0 0 45n 0 {45n+edge} {vddd} 65n {vddd} {65n+edge} 0 85n 0 {85n+edge} {vddd})
vth8 th8_in 0 pwl(0 0 45n 0 {45n+edge} {vddd} 65n {vddd} {65n+edge} 0)
vth9 th9_in 0 pwl(0 0 45n 0 {45n+edge} {vddd} 65n {vddd} {65n+edge} 0)
vth10 th10_in 0 pwl(0 0 45n 0 {45n+edge} {vddd} 65n {vddd} {65n+edge} 0)
vth11 th11_in 0 pwl(0 0 45n 0 {45n+edge} {vddd} 65n {vddd} {65n+edge} 0)
vth12 th12_in 0 pwl(0 0 45n 0 {45n+edge} {vddd} 65n {vddd} {65n+edge} 0)
vth13 th13_in 0 pwl(0 0 45n 0 {45n+edge} {vddd} 65n {vddd} {65n+edge} 0)
vth14 th14_in 0 pwl(0 0 45n 0 {45n+edge} {vddd} 65n {vddd} {65n+edge} 0)
vbn0 bn0_in 0 pwl(0 0 45n 0 {45n+edge} {vddd} 85n {vddd} {85n+edge} 0)
vbn1 bn1_in 0 pwl(0 0 45n 0 {45n+edge} {vddd} 85n {vddd} {85n+edge} 0)
vbn2 bn2_in 0 pwl(0 0 45n 0 {45n+edge} {vddd} 85n {vddd} {85n+edge} 0)
vbn3 bn3_in 0 pwl(0 0 45n 0 {45n+edge} {vddd} 85n {vddd} {85n+edge} 0)

* CONTROL
.control
save v(swp0) v(swp1) v(swp2) v(swp3) v(swp4) v(swp5) v(swp6) v(swp7) v(swp8) v(swp9) v(swp10) v(swp11)
+ v(swp12) v(swp13) v(swp14) v(swp15) v(swp16) v(swp17) v(swp18) v(swn0) v(swn1) v(swn2) v(swn3) v(swn4)
+ v(swn5) v(swn6) v(swn7) v(swn8) v(swn9) v(swn10) v(swn11) v(swn12) v(swn13) v(swn14) v(swn15) v(swn16)
+ v(swn17) v(swn18)
tran 0.5n 105n
set wr_singlescale
set wr_vecnames
wrdata driver_skew.dat v(swp0) v(swp1) v(swp2) v(swp3) v(swp4) v(swp5) v(swp6) v(swp7) v(swp8) v(swp9)
+ v(swp10) v(swp11) v(swp12) v(swp13) v(swp14) v(swp15) v(swp16) v(swp17) v(swp18) v(swn0) v(swn1) v(swn2)
+ v(swn3) v(swn4) v(swn5) v(swn6) v(swn7) v(swn8) v(swn9) v(swn10) v(swn11) v(swn12) v(swn13) v(swn14)
+ v(swn15) v(swn16) v(swn17) v(swn18)
.endc

.end
