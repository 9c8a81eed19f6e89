Full-scale step: codes 0 to 255 and back

* INCLUDE
.include ../design/thinstep_core.sp
.include include/logic_harness.sp
.include include/reference.sp
.include include/dac_harness.sp

* PARAMETERS
.param vdd=1.2 vddd=1.2
.param period=20n edge=100p

* STIMULUS
* Code 255 reaches the inputs at 60 ns and code 0 at 120 ns, so the switches move on the falling
* edges at 80 ns and 140 ns. Each code is held three cycles to give a settled final value.
vclock clksource 0 pulse(0 {vddd} 10n {edge} {edge} {period/2-edge} {period})
vpd pdsource 0 0
vreset rstsource 0 pwl(0 0 5n 0 {5n+edge} {vddd})
vd0 dsource0 0 pwl(0 0 60n 0 {60n+edge} {vddd} 120n {vddd} {120n+edge} 0)
vd1 dsource1 0 pwl(0 0 60n 0 {60n+edge} {vddd} 120n {vddd} {120n+edge} 0)
vd2 dsource2 0 pwl(0 0 60n 0 {60n+edge} {vddd} 120n {vddd} {120n+edge} 0)
vd3 dsource3 0 pwl(0 0 60n 0 {60n+edge} {vddd} 120n {vddd} {120n+edge} 0)
vd4 dsource4 0 pwl(0 0 60n 0 {60n+edge} {vddd} 120n {vddd} {120n+edge} 0)
vd5 dsource5 0 pwl(0 0 60n 0 {60n+edge} {vddd} 120n {vddd} {120n+edge} 0)
vd6 dsource6 0 pwl(0 0 60n 0 {60n+edge} {vddd} 120n {vddd} {120n+edge} 0)
vd7 dsource7 0 pwl(0 0 60n 0 {60n+edge} {vddd} 120n {vddd} {120n+edge} 0)

* CONTROL
.control
save v(outp) v(outn) v(xdut.tail0) v(xdut.tail15) v(xdut.swp0) v(xdut.swp1) v(xdut.swp2) v(xdut.swp3) v(xdut.swp4) v(xdut.swp5) v(xdut.swp6) v(xdut.swp7)
+ v(xdut.swp8) v(xdut.swp9) v(xdut.swp10) v(xdut.swp11) v(xdut.swp12) v(xdut.swp13) v(xdut.swp14) v(xdut.swp15)
+ v(xdut.swp16) v(xdut.swp17) v(xdut.swp18) v(xdut.swn0) v(xdut.swn1) v(xdut.swn2) v(xdut.swn3) v(xdut.swn4)
+ v(xdut.swn5) v(xdut.swn6) v(xdut.swn7) v(xdut.swn8) v(xdut.swn9) v(xdut.swn10) v(xdut.swn11) v(xdut.swn12)
+ v(xdut.swn13) v(xdut.swn14) v(xdut.swn15) v(xdut.swn16) v(xdut.swn17) v(xdut.swn18)
tran 20p 200n 0 0.2n
meas tran tail_min_msb_v min v(xdut.tail0) from=75n to=200n
meas tran tail_min_lsb_v min v(xdut.tail15) from=75n to=200n
set wr_singlescale
set wr_vecnames
wrdata step_out.dat v(outp) v(outn)
wrdata step_gates.dat v(xdut.swp0) v(xdut.swp1) v(xdut.swp2) v(xdut.swp3) v(xdut.swp4) v(xdut.swp5) v(xdut.swp6) v(xdut.swp7)
+ v(xdut.swp8) v(xdut.swp9) v(xdut.swp10) v(xdut.swp11) v(xdut.swp12) v(xdut.swp13) v(xdut.swp14) v(xdut.swp15)
+ v(xdut.swp16) v(xdut.swp17) v(xdut.swp18) v(xdut.swn0) v(xdut.swn1) v(xdut.swn2) v(xdut.swn3) v(xdut.swn4)
+ v(xdut.swn5) v(xdut.swn6) v(xdut.swn7) v(xdut.swn8) v(xdut.swn9) v(xdut.swn10) v(xdut.swn11) v(xdut.swn12)
+ v(xdut.swn13) v(xdut.swn14) v(xdut.swn15) v(xdut.swn16) v(xdut.swn17) v(xdut.swn18)
.endc

.end
