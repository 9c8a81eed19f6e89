Array cells: the 19 cell currents of the source array alone, every tail held at its operating voltage

* INCLUDE
.include ../design/thinstep_array.sp
.include include/reference.sp

* PARAMETERS
.param vdd=1.2
* The tails follow the switch sources, 0.45 V at 1.08 V and 0.8 V at 1.32 V.
.param vtail={0.45 + (vdd - 1.08) * 0.35 / 0.24}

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
vtail0 tail0 0 {vtail}
vtail1 tail1 0 {vtail}
vtail2 tail2 0 {vtail}
vtail3 tail3 0 {vtail}
vtail4 tail4 0 {vtail}
vtail5 tail5 0 {vtail}
vtail6 tail6 0 {vtail}
vtail7 tail7 0 {vtail}
vtail8 tail8 0 {vtail}
vtail9 tail9 0 {vtail}
vtail10 tail10 0 {vtail}
vtail11 tail11 0 {vtail}
vtail12 tail12 0 {vtail}
vtail13 tail13 0 {vtail}
vtail14 tail14 0 {vtail}
vtail15 tail15 0 {vtail}
vtail16 tail16 0 {vtail}
vtail17 tail17 0 {vtail}
vtail18 tail18 0 {vtail}

* CONTROL
.control
op
set wr_singlescale
set wr_vecnames
wrdata array_cells.dat v(vbias) i(vtail0) i(vtail1) i(vtail2) i(vtail3) i(vtail4) i(vtail5) i(vtail6) i(vtail7) i(vtail8) i(vtail9) i(vtail10) i(vtail11) i(vtail12) i(vtail13) i(vtail14) i(vtail15) i(vtail16) i(vtail17) i(vtail18)
.endc

.end
