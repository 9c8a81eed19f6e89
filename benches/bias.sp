Bias mirror: operation, power-down and wake-up into the real array

* INCLUDE
.include ../design/thinstep_bias.sp
.include ../design/thinstep_array.sp
.include include/reference.sp

* PARAMETERS
.param vdd=1.2 vddd=1.2
.param edge=100p
* vtail holds every array tail at the switch sources' level, 0.45 V at 1.08 V and 0.8 V at 1.32 V.
.param vtail={0.45 + (vdd - 1.08) * 0.35 / 0.24}

* SUPPLIES
* vblock feeds the bias block alone, so its current excludes the reference and the array.
vdda vdda 0 {vdd}
vblock vdda block 0
vddd vddd 0 {vddd}
vsup vsup 0 {vdd}

* REFERENCE AND POWER-DOWN
* pd is high from 50 ns to 300 ns.
* vpin senses the reference current that reaches the pin.
xreference vdda vsup 0 irefsource thinstep_reference
vpin irefsource iref 0
vpd pdsource 0 pwl(0 0 50n 0 {50n+edge} {vddd} 300n {vddd} {300n+edge} 0)
xdrivepd pd pdsource vddd 0 sg13g2_buf_1

* DUT
xbias block 0 iref pd vbias thinstep_bias
xarray 0 vbias
+ tail tail tail tail tail tail tail tail tail tail tail tail tail tail tail tail tail tail tail
+ thinstep_array
vtail tail 0 {vtail}

* CONTROL
.control
save i(vpin) v(pd) v(vddd) v(iref) v(vbias) i(vtail) i(vblock) i(vdda) v(xbias.input) v(xbias.gate) v(xbias.cascode)
tran 50p 500n 0 0.5n

* OPERATION AND POWER-DOWN
meas tran pin find v(iref) at=45n
meas tran iblock find i(vblock) at=45n
meas tran isupply find i(vdda) at=290n
let pdlevel = v(pd)/v(vddd)
meas tran release when pdlevel=0.5 fall=1

* FINAL VALUES
let iarray = -i(vtail)
set wr_singlescale
set wr_vecnames
wrdata bias_settle.dat v(pd) iarray
meas tran ifinal avg iarray from=490n to=500n
meas tran ipin avg i(vpin) from=490n to=500n
meas tran input_final avg v(xbias.input) from=490n to=500n
meas tran gate_final avg v(xbias.gate) from=490n to=500n
meas tran cascode_final avg v(xbias.cascode) from=490n to=500n

* WAKE-UP
* The settling of the array current to 0.2 % is timed by the post (thinstep/bias_settle.py).
let error = iarray/ifinal - 1
let after = time gt release
let excess = 100*vecmax(error*after) + 0
let input_error = abs(v(xbias.input)/input_final - 1)
let gate_error = abs(v(xbias.gate)/gate_final - 1)
let cascode_error = abs(v(xbias.cascode)/cascode_final - 1)
meas tran input_settled when input_error=0.01 cross=last
meas tran gate_settled when gate_error=0.01 cross=last
meas tran cascode_settled when cascode_error=0.01 cross=last
let mirror_settled = input_settled
if gate_settled > mirror_settled
  let mirror_settled = gate_settled
end
if cascode_settled > mirror_settled
  let mirror_settled = cascode_settled
end

* FIGURES
let array_ua = 1e6*ifinal
let unit_error_pct = 100*(ifinal/255/1.25e-6 - 1)
let bias_ua = 1e6*iblock
let pin_ua = 1e6*ipin
let pd_ua = -1e6*isupply
let mirror_ns = 1e9*(mirror_settled - release)
echo "pin_v = $&pin"
echo "array_ua = $&array_ua"
echo "unit_error_pct = $&unit_error_pct"
echo "bias_ua = $&bias_ua"
echo "pin_ua = $&pin_ua"
echo "pd_ua = $&pd_ua"
echo "overshoot_pct = $&excess"
echo "mirror_ns = $&mirror_ns"
.endc

.end
