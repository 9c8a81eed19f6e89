Full scale at the operating point: bias block, array and switches with every cell steered to outp

* INCLUDE
.include ../design/thinstep_bias.sp
.include ../design/thinstep_array.sp
.include ../design/thinstep_switches.sp
.include include/reference.sp

* PARAMETERS
.param vdd=1.2

* SUPPLIES
* vload feeds the two loads alone, so its current is the sum of the cell currents.
vdda vdda 0 {vdd}
vload vload 0 {vdd}
vsup vsup 0 {vdd}

* REFERENCE AND POWER-DOWN
* vpin senses the pin current, against which full scale is stated.
xreference vdda vsup 0 irefsource thinstep_reference
vpin irefsource iref 0
vpd pdsource 0 0
rpd pdsource pd 1k

* DUT
xbias vdda 0 iref pd vbias thinstep_bias
xarray 0 vbias
+ tail0 tail1 tail2 tail3 tail4 tail5 tail6 tail7 tail8 tail9 tail10 tail11 tail12 tail13 tail14 tail15 tail16 tail17 tail18
+ thinstep_array
xswitches vload 0
+ vdda vdda vdda vdda vdda vdda vdda vdda vdda vdda vdda vdda vdda vdda vdda vdda vdda vdda vdda
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ tail0 tail1 tail2 tail3 tail4 tail5 tail6 tail7 tail8 tail9 tail10 tail11 tail12 tail13 tail14 tail15 tail16 tail17 tail18
+ outp outn thinstep_switches

* CONTROL
.control
op
let full_scale_ua = 1e6*(-i(vload))*10e-6/i(vpin)
let pin_ua = 1e6*i(vpin)
let tail_v = v(tail0)
echo "full_scale_ua = $&full_scale_ua"
echo "pin_ua = $&pin_ua"
echo "vbias_v = $&v(vbias)"
echo "tail_v = $&tail_v"
.endc

.end
