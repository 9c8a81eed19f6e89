Ramp: codes 0 to 255 at 50 MS/s through the logic

* INCLUDE
.include ../design/thinstep_core.sp
.include include/logic_harness.sp
.include include/reference.sp
.include include/dac_harness.sp

* OPTIONS
.option reltol=3e-3 vntol=1e-5 abstol=1e-10
* The ramp reads settled levels only, so the tolerances are loose. Against reltol 1e-4 and a
* 1 ns maximum step (about 36 minutes a corner) the 256 read levels agree within 0.0016 LSB,
* and the step error moves from 0.0010 to 0.0021 LSB at typ and from 0.0011 to 0.0027 LSB at
* slow_cold. A run takes 909 s at typ, 906 s at slow_cold and 789 s at fast_hot on a shared
* host, at 47 to 52 points a period.

* PARAMETERS
.param vdd=1.2 vddd=1.2
.param period=20n edge=100p
* Code n reaches the inputs at start + n periods, on a falling clock edge, after two cycles at code 0.
.param start=60n

* STIMULUS
vclock clksource 0 pulse(0 {vddd} 10n {edge} {edge} {period/2-edge} {period})
vpd pdsource 0 0
vreset rstsource 0 pwl(0 0 5n 0 {5n+edge} {vddd})
vd0 dsource0 0 pulse(0 {vddd} {start+period} {edge} {edge} {period-edge} {2*period})
vd1 dsource1 0 pulse(0 {vddd} {start+2*period} {edge} {edge} {2*period-edge} {4*period})
vd2 dsource2 0 pulse(0 {vddd} {start+4*period} {edge} {edge} {4*period-edge} {8*period})
vd3 dsource3 0 pulse(0 {vddd} {start+8*period} {edge} {edge} {8*period-edge} {16*period})
vd4 dsource4 0 pulse(0 {vddd} {start+16*period} {edge} {edge} {16*period-edge} {32*period})
vd5 dsource5 0 pulse(0 {vddd} {start+32*period} {edge} {edge} {32*period-edge} {64*period})
vd6 dsource6 0 pulse(0 {vddd} {start+64*period} {edge} {edge} {64*period-edge} {128*period})
vd7 dsource7 0 pulse(0 {vddd} {start+128*period} {edge} {edge} {128*period-edge} {256*period})

* CONTROL
.control
save v(outp) v(outn) v(xdut.swp0) v(xdut.swp1) v(xdut.swp2) v(xdut.swp3) v(xdut.swp4) v(xdut.swp5) v(xdut.swp6)
+ v(xdut.swp7) v(xdut.swp8) v(xdut.swp9) v(xdut.swp10) v(xdut.swp11) v(xdut.swp12) v(xdut.swp13) v(xdut.swp14)
+ v(xdut.swp15) v(xdut.swp16) v(xdut.swp17) v(xdut.swp18) v(xdut.swn0) v(xdut.swn1) v(xdut.swn2) v(xdut.swn3)
+ v(xdut.swn4) v(xdut.swn5) v(xdut.swn6) v(xdut.swn7) v(xdut.swn8) v(xdut.swn9) v(xdut.swn10) v(xdut.swn11)
+ v(xdut.swn12) v(xdut.swn13) v(xdut.swn14) v(xdut.swn15) v(xdut.swn16) v(xdut.swn17) v(xdut.swn18)
* With the bridges in the circuit ngspice takes trtol from the xtrtol variable, which the
* sign-off options set to 7 before this deck is read, so trtol and xtrtol on the .option line
* have no effect. Keep it at 10 or below, because from 20 up the run stops with a timestep
* too small (typ at 1.40 us, slow_cold at 3.49 us).
set xtrtol=10
tran 50p 5200n 0 4n
set wr_singlescale
set wr_vecnames
wrdata ramp_out.dat v(outp) v(outn)
wrdata ramp_gates.dat v(xdut.swp0) v(xdut.swp1) v(xdut.swp2) v(xdut.swp3) v(xdut.swp4) v(xdut.swp5) v(xdut.swp6)
+ v(xdut.swp7) v(xdut.swp8) v(xdut.swp9) v(xdut.swp10) v(xdut.swp11) v(xdut.swp12) v(xdut.swp13) v(xdut.swp14)
+ v(xdut.swp15) v(xdut.swp16) v(xdut.swp17) v(xdut.swp18) v(xdut.swn0) v(xdut.swn1) v(xdut.swn2) v(xdut.swn3)
+ v(xdut.swn4) v(xdut.swn5) v(xdut.swn6) v(xdut.swn7) v(xdut.swn8) v(xdut.swn9) v(xdut.swn10) v(xdut.swn11)
+ v(xdut.swn12) v(xdut.swn13) v(xdut.swn14) v(xdut.swn15) v(xdut.swn16) v(xdut.swn17) v(xdut.swn18)
.endc

.end
