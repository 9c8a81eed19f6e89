Switch step: the switches and their loads, codes 0 to 255 and back, gates from kit inverters

* INCLUDE
.include ../design/thinstep_array.sp
.include ../design/thinstep_switches.sp
.include include/reference.sp

* PARAMETERS
.param vdd=1.2
.param edge=100p

* SUPPLIES
vdda vdda 0 {vdd}
vsup vsup 0 {vdd}

* GATE BIAS
* The bench reference's 10 uA into eight array units sets 1.25 uA a unit.
xreference vdda vsup 0 vbias thinstep_reference
xdiode0 vbias vbias 0 thinstep_tst
xdiode1 vbias vbias 0 thinstep_tst
xdiode2 vbias vbias 0 thinstep_tst
xdiode3 vbias vbias 0 thinstep_tst
xdiode4 vbias vbias 0 thinstep_tst
xdiode5 vbias vbias 0 thinstep_tst
xdiode6 vbias vbias 0 thinstep_tst
xdiode7 vbias vbias 0 thinstep_tst

* ARRAY
xarray 0 vbias
+ tail0 tail1 tail2 tail3 tail4 tail5 tail6 tail7 tail8 tail9 tail10 tail11 tail12 tail13 tail14 tail15 tail16 tail17 tail18
+ thinstep_array

* STIMULUS
* Code 255 from 5 ns, 0 from 25 ns, 255 from 45 ns and 0 from 85 ns. The last two changes are
* measured and held 40 ns each. The first two make sure that no node enters them from its DC
* operating point.
von on 0 pwl(0 0 5n 0 {5n+edge} {vdd} 25n {vdd} {25n+edge} 0 45n 0 {45n+edge} {vdd} 85n {vdd} {85n+edge} 0)
voff off 0 pwl(0 {vdd} 5n {vdd} {5n+edge} 0 25n 0 {25n+edge} {vdd} 45n {vdd} {45n+edge} 0 85n 0 {85n+edge} {vdd})

* GATE DRIVE
* A cell that is on pulls outn down through its swn switch. inv_2 drives each 16-finger gate and
* inv_1 the binary ones.
xinvp0 swp0 on vdda 0 sg13g2_inv_2
xinvn0 swn0 off vdda 0 sg13g2_inv_2
xinvp1 swp1 on vdda 0 sg13g2_inv_2
xinvn1 swn1 off vdda 0 sg13g2_inv_2
xinvp2 swp2 on vdda 0 sg13g2_inv_2
xinvn2 swn2 off vdda 0 sg13g2_inv_2
xinvp3 swp3 on vdda 0 sg13g2_inv_2
xinvn3 swn3 off vdda 0 sg13g2_inv_2
xinvp4 swp4 on vdda 0 sg13g2_inv_2
xinvn4 swn4 off vdda 0 sg13g2_inv_2
xinvp5 swp5 on vdda 0 sg13g2_inv_2
xinvn5 swn5 off vdda 0 sg13g2_inv_2
xinvp6 swp6 on vdda 0 sg13g2_inv_2
xinvn6 swn6 off vdda 0 sg13g2_inv_2
xinvp7 swp7 on vdda 0 sg13g2_inv_2
xinvn7 swn7 off vdda 0 sg13g2_inv_2
xinvp8 swp8 on vdda 0 sg13g2_inv_2
xinvn8 swn8 off vdda 0 sg13g2_inv_2
xinvp9 swp9 on vdda 0 sg13g2_inv_2
xinvn9 swn9 off vdda 0 sg13g2_inv_2
xinvp10 swp10 on vdda 0 sg13g2_inv_2
xinvn10 swn10 off vdda 0 sg13g2_inv_2
xinvp11 swp11 on vdda 0 sg13g2_inv_2
xinvn11 swn11 off vdda 0 sg13g2_inv_2
xinvp12 swp12 on vdda 0 sg13g2_inv_2
xinvn12 swn12 off vdda 0 sg13g2_inv_2
xinvp13 swp13 on vdda 0 sg13g2_inv_2
xinvn13 swn13 off vdda 0 sg13g2_inv_2
xinvp14 swp14 on vdda 0 sg13g2_inv_2
xinvn14 swn14 off vdda 0 sg13g2_inv_2
xinvp15 swp15 on vdda 0 sg13g2_inv_1
xinvn15 swn15 off vdda 0 sg13g2_inv_1
xinvp16 swp16 on vdda 0 sg13g2_inv_1
xinvn16 swn16 off vdda 0 sg13g2_inv_1
xinvp17 swp17 on vdda 0 sg13g2_inv_1
xinvn17 swn17 off vdda 0 sg13g2_inv_1
xinvp18 swp18 on vdda 0 sg13g2_inv_1
xinvn18 swn18 off vdda 0 sg13g2_inv_1

* DUT
xswitches vdda 0
+ swp0 swp1 swp2 swp3 swp4 swp5 swp6 swp7 swp8 swp9 swp10 swp11 swp12 swp13 swp14 swp15 swp16 swp17 swp18
+ swn0 swn1 swn2 swn3 swn4 swn5 swn6 swn7 swn8 swn9 swn10 swn11 swn12 swn13 swn14 swn15 swn16 swn17 swn18
+ tail0 tail1 tail2 tail3 tail4 tail5 tail6 tail7 tail8 tail9 tail10 tail11 tail12 tail13 tail14 tail15 tail16 tail17 tail18
+ outp outn thinstep_switches

* OUTPUT LOADS
* The next stage: a 25.75 um square of MIM is 1.0 pF at typical.
xloadp outp 0 cap_cmim w=25.75u l=25.75u
xloadn outn 0 cap_cmim w=25.75u l=25.75u

* CONTROL
* Keep the 0.2 ns maximum step. The settling figure at typ read 0.06 ns short of a 0.1 ns step's,
* and 0.5 ns short with a 0.5 ns step.
.control
save v(outp) v(outn) v(tail0) v(tail15) v(swp0) v(swp1) v(swp2) v(swp3) v(swp4) v(swp5) v(swp6) v(swp7)
+ v(swp8) v(swp9) v(swp10) v(swp11) v(swp12) v(swp13) v(swp14) v(swp15) v(swp16) v(swp17) v(swp18) v(swn0)
+ v(swn1) v(swn2) v(swn3) v(swn4) v(swn5) v(swn6) v(swn7) v(swn8) v(swn9) v(swn10) v(swn11) v(swn12)
+ v(swn13) v(swn14) v(swn15) v(swn16) v(swn17) v(swn18)
tran 20p 125n 0 0.2n
set wr_singlescale
set wr_vecnames
wrdata switch_step.dat v(outp) v(outn) v(tail0) v(tail15) v(swp0) v(swp1) v(swp2) v(swp3) v(swp4) v(swp5) v(swp6) v(swp7)
+ v(swp8) v(swp9) v(swp10) v(swp11) v(swp12) v(swp13) v(swp14) v(swp15) v(swp16) v(swp17) v(swp18) v(swn0)
+ v(swn1) v(swn2) v(swn3) v(swn4) v(swn5) v(swn6) v(swn7) v(swn8) v(swn9) v(swn10) v(swn11) v(swn12)
+ v(swn13) v(swn14) v(swn15) v(swn16) v(swn17) v(swn18)
.endc

.end
