Supply current: code alternating 0 and 255 every cycle

* OPTIONS
.option reltol=1e-3
* Against reltol 1e-4 this takes 44 % off the run and moved the supply current at typ from 0.53327
* to 0.53360 mA.

* INCLUDE
.include ../design/thinstep_core.sp
.include include/logic_harness.sp
.include include/reference.sp
.include include/dac_harness.sp

* PARAMETERS
.param vdd=1.2 vddd=1.2
.param period=20n edge=100p

* STIMULUS
vclock clksource 0 pulse(0 {vddd} 10n {edge} {edge} {period/2-edge} {period})
vpd pdsource 0 0
vreset rstsource 0 pwl(0 0 5n 0 {5n+edge} {vddd})
vd0 dsource0 0 pulse(0 {vddd} {period} {edge} {edge} {period-edge} {2*period})
vd1 dsource1 0 pulse(0 {vddd} {period} {edge} {edge} {period-edge} {2*period})
vd2 dsource2 0 pulse(0 {vddd} {period} {edge} {edge} {period-edge} {2*period})
vd3 dsource3 0 pulse(0 {vddd} {period} {edge} {edge} {period-edge} {2*period})
vd4 dsource4 0 pulse(0 {vddd} {period} {edge} {edge} {period-edge} {2*period})
vd5 dsource5 0 pulse(0 {vddd} {period} {edge} {edge} {period-edge} {2*period})
vd6 dsource6 0 pulse(0 {vddd} {period} {edge} {edge} {period-edge} {2*period})
vd7 dsource7 0 pulse(0 {vddd} {period} {edge} {edge} {period-edge} {2*period})

* CONTROL
* Four cycles of start, then 16 whole cycles between falling edges.
.control
save v(outp) v(outn) i(vdda) v(xdut.swp0) v(xdut.swp1) v(xdut.swp2) v(xdut.swp3) v(xdut.swp4) v(xdut.swp5) v(xdut.swp6) v(xdut.swp7)
+ v(xdut.swp8) v(xdut.swp9) v(xdut.swp10) v(xdut.swp11) v(xdut.swp12) v(xdut.swp13) v(xdut.swp14) v(xdut.swp15)
+ v(xdut.swp16) v(xdut.swp17) v(xdut.swp18) v(xdut.swn0) v(xdut.swn1) v(xdut.swn2) v(xdut.swn3) v(xdut.swn4)
+ v(xdut.swn5) v(xdut.swn6) v(xdut.swn7) v(xdut.swn8) v(xdut.swn9) v(xdut.swn10) v(xdut.swn11) v(xdut.swn12)
+ v(xdut.swn13) v(xdut.swn14) v(xdut.swn15) v(xdut.swn16) v(xdut.swn17) v(xdut.swn18)
tran 50p 420n 0 0.5n
meas tran idd_avg avg i(vdda) from=100n to=420n
let idd_ma = -1000*idd_avg
print idd_ma
set wr_singlescale
set wr_vecnames
wrdata supply_gates.dat v(xdut.swp0) v(xdut.swp1) v(xdut.swp2) v(xdut.swp3) v(xdut.swp4) v(xdut.swp5) v(xdut.swp6) v(xdut.swp7)
+ v(xdut.swp8) v(xdut.swp9) v(xdut.swp10) v(xdut.swp11) v(xdut.swp12) v(xdut.swp13) v(xdut.swp14) v(xdut.swp15)
+ v(xdut.swp16) v(xdut.swp17) v(xdut.swp18) v(xdut.swn0) v(xdut.swn1) v(xdut.swn2) v(xdut.swn3) v(xdut.swn4)
+ v(xdut.swn5) v(xdut.swn6) v(xdut.swn7) v(xdut.swn8) v(xdut.swn9) v(xdut.swn10) v(xdut.swn11) v(xdut.swn12)
+ v(xdut.swn13) v(xdut.swn14) v(xdut.swn15) v(xdut.swn16) v(xdut.swn17) v(xdut.swn18)
.endc

.end
