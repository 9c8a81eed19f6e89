Wake-up: conversion at code 255, power-down for 300 ns, release

* OPTIONS
.option reltol=1e-3
* Against reltol 1e-4 this takes 39 % off the run and moved the wake-up time at typ from 52.80 to
* 53.46 ns.

* INCLUDE
.include ../design/thinstep_core.sp
.include include/logic_harness.sp
.include include/reference.sp
.include include/dac_harness.sp

* PARAMETERS
.param vdd=1.2 vddd=1.2
.param period=20n edge=100p

* STIMULUS
* Four cycles at code 255, the clock stopped low after the falling edge at 80 ns, pd high from
* 100 ns to 400 ns, and the clock restarted with its first rising edge 10 ns after release.
vfree free 0 pulse(0 {vddd} 10n {edge} {edge} {period/2-edge} {period})
bclock clksource 0 v=v(free)*(1-u(time-85n)+u(time-405n))
vpd pdsource 0 pwl(0 0 100n 0 {100n+edge} {vddd} 400n {vddd} {400n+edge} 0)
vreset rstsource 0 pwl(0 0 5n 0 {5n+edge} {vddd})
vd0 dsource0 0 pwl(0 0 3n 0 {3n+edge} {vddd})
vd1 dsource1 0 pwl(0 0 3n 0 {3n+edge} {vddd})
vd2 dsource2 0 pwl(0 0 3n 0 {3n+edge} {vddd})
vd3 dsource3 0 pwl(0 0 3n 0 {3n+edge} {vddd})
vd4 dsource4 0 pwl(0 0 3n 0 {3n+edge} {vddd})
vd5 dsource5 0 pwl(0 0 3n 0 {3n+edge} {vddd})
vd6 dsource6 0 pwl(0 0 3n 0 {3n+edge} {vddd})
vd7 dsource7 0 pwl(0 0 3n 0 {3n+edge} {vddd})

* CONTROL
.control
save v(outp) v(outn) v(pd) v(xdut.vbias) v(xdut.xbias.input) v(xdut.xbias.gate) v(xdut.xbias.cascode) v(xdut.swp0) v(xdut.swp1) v(xdut.swp2) v(xdut.swp3) v(xdut.swp4) v(xdut.swp5) v(xdut.swp6) v(xdut.swp7)
+ v(xdut.swp8) v(xdut.swp9) v(xdut.swp10) v(xdut.swp11) v(xdut.swp12) v(xdut.swp13) v(xdut.swp14) v(xdut.swp15)
+ v(xdut.swp16) v(xdut.swp17) v(xdut.swp18) v(xdut.swn0) v(xdut.swn1) v(xdut.swn2) v(xdut.swn3) v(xdut.swn4)
+ v(xdut.swn5) v(xdut.swn6) v(xdut.swn7) v(xdut.swn8) v(xdut.swn9) v(xdut.swn10) v(xdut.swn11) v(xdut.swn12)
+ v(xdut.swn13) v(xdut.swn14) v(xdut.swn15) v(xdut.swn16) v(xdut.swn17) v(xdut.swn18)
tran 50p 900n 0 0.5n
set wr_singlescale
set wr_vecnames
wrdata wakeup_out.dat v(outp) v(outn) v(pd) v(xdut.vbias) v(xdut.xbias.input) v(xdut.xbias.gate) v(xdut.xbias.cascode)
wrdata wakeup_gates.dat v(xdut.swp0) v(xdut.swp1) v(xdut.swp2) v(xdut.swp3) v(xdut.swp4) v(xdut.swp5) v(xdut.swp6) v(xdut.swp7)
+ v(xdut.swp8) v(xdut.swp9) v(xdut.swp10) v(xdut.swp11) v(xdut.swp12) v(xdut.swp13) v(xdut.swp14) v(xdut.swp15)
+ v(xdut.swp16) v(xdut.swp17) v(xdut.swp18) v(xdut.swn0) v(xdut.swn1) v(xdut.swn2) v(xdut.swn3) v(xdut.swn4)
+ v(xdut.swn5) v(xdut.swn6) v(xdut.swn7) v(xdut.swn8) v(xdut.swn9) v(xdut.swn10) v(xdut.swn11) v(xdut.swn12)
+ v(xdut.swn13) v(xdut.swn14) v(xdut.swn15) v(xdut.swn16) v(xdut.swn17) v(xdut.swn18)
.endc

.end
