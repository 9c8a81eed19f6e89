Power-down current: entered from conversion, clock stopped low

* INCLUDE
.include ../design/thinstep_core.sp
.include include/logic_harness.sp
.include include/reference.sp
.include include/dac_harness.sp

* PARAMETERS
.param vdd=1.2 vddd=1.2
.param period=20n edge=100p

* STIMULUS
* Four cycles at mid-scale, the clock stopped low after 80 ns, pd raised at 100 ns.
* The clock is written out edge by edge, so no source sets breakpoints through the long quiet stretch.
vclock clksource 0 pwl(0 0 10n 0 {10n+edge} {vddd} 20n {vddd} {20n+edge} 0 30n 0 {30n+edge} {vddd}
+ 40n {vddd} {40n+edge} 0 50n 0 {50n+edge} {vddd} 60n {vddd} {60n+edge} 0 70n 0 {70n+edge} {vddd}
+ 80n {vddd} {80n+edge} 0)
vpd pdsource 0 pwl(0 0 100n 0 {100n+edge} {vddd})
vreset rstsource 0 pwl(0 0 5n 0 {5n+edge} {vddd})
vd0 dsource0 0 0
vd1 dsource1 0 0
vd2 dsource2 0 0
vd3 dsource3 0 0
vd4 dsource4 0 0
vd5 dsource5 0 0
vd6 dsource6 0 0
vd7 dsource7 0 pwl(0 0 3n 0 {3n+edge} {vddd})

* CONTROL
.control
save v(outp) v(outn) i(vdda) i(vddd) v(xdut.swp0) v(xdut.swp1) v(xdut.swp2) v(xdut.swp3) v(xdut.swp4) v(xdut.swp5) v(xdut.swp6) v(xdut.swp7)
+ v(xdut.swp8) v(xdut.swp9) v(xdut.swp10) v(xdut.swp11) v(xdut.swp12) v(xdut.swp13) v(xdut.swp14) v(xdut.swp15)
+ v(xdut.swp16) v(xdut.swp17) v(xdut.swp18) v(xdut.swn0) v(xdut.swn1) v(xdut.swn2) v(xdut.swn3) v(xdut.swn4)
+ v(xdut.swn5) v(xdut.swn6) v(xdut.swn7) v(xdut.swn8) v(xdut.swn9) v(xdut.swn10) v(xdut.swn11) v(xdut.swn12)
+ v(xdut.swn13) v(xdut.swn14) v(xdut.swn15) v(xdut.swn16) v(xdut.swn17) v(xdut.swn18)
* Leakage settles the floating nodes (tails, stack middles, the pin) over microseconds, so the
* current is read at 20 us, with its change over the last microsecond beside it.
tran 50p 20u 0 50n
meas tran ipd find i(vdda) at=20u
meas tran ipd_before find i(vdda) at=19u
meas tran ipd_logic find i(vddd) at=20u
let ipd_ua = -1e6*ipd
let ipd_change_ua = -1e6*(ipd - ipd_before)
let ipd_vddd_ua = -1e6*ipd_logic
print ipd_ua ipd_change_ua ipd_vddd_ua
set wr_singlescale
set wr_vecnames
wrdata powerdown_gates.dat v(xdut.swp0) v(xdut.swp1) v(xdut.swp2) v(xdut.swp3) v(xdut.swp4) v(xdut.swp5) v(xdut.swp6) v(xdut.swp7)
+ v(xdut.swp8) v(xdut.swp9) v(xdut.swp10) v(xdut.swp11) v(xdut.swp12) v(xdut.swp13) v(xdut.swp14) v(xdut.swp15)
+ v(xdut.swp16) v(xdut.swp17) v(xdut.swp18) v(xdut.swn0) v(xdut.swn1) v(xdut.swn2) v(xdut.swn3) v(xdut.swn4)
+ v(xdut.swn5) v(xdut.swn6) v(xdut.swn7) v(xdut.swn8) v(xdut.swn9) v(xdut.swn10) v(xdut.swn11) v(xdut.swn12)
+ v(xdut.swn13) v(xdut.swn14) v(xdut.swn15) v(xdut.swn16) v(xdut.swn17) v(xdut.swn18)
.endc

.end
