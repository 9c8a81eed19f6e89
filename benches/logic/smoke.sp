Thinstep logic smoke test: reset to mid-scale, then eight codes clocked in at 50 MHz through the d_cosim harness

* Needs build/logic/thinstep_logic.vvp (benches/logic/build.sh). Codes, in the order the rising
* clock edges at 20 ns, 40 ns, ... 160 ns take them in: 00 FF 5A A5 7F 81 F0 0F (hex).
* rst_n is low until 5 ns, and low again from 172 ns to the end, across the edge at 180 ns.
* Prints logic_errors (wrong or mid-rail output bits at 11 read instants), the worst levels,
* the bridge's high level beside vddd, and the clock-to-output delays.

* INCLUDE
.include ../include/logic_harness.sp

* PARAMETERS
* A default for runs by hand; the corner's vddd, given later, wins.
.param vddd=1.2

* OPTIONS
* Under ngspice's defaults (trap, reltol 1e-3) the kit's MOS stopped with 'Timestep too small' (vvss#branch) at a clock breakpoint.
.option method=gear reltol=1e-4

* SUPPLIES
vvddd vddd 0 {vddd}
vvss vss 0 0

* STIMULUS
* Ideal sources with 100 ps edges behind 50 ohm; d changes on the falling clock edges.
vclk clk_src 0 pulse(0 {vddd} 19.95n 100p 100p 9.9n 20n)
vrst rst_n_src 0 pwl(0 0 5n 0 5.1n {vddd} 172n {vddd} 172.1n 0)
vd0 d0_src 0 pwl(0 0 30n 0 30.1n {vddd} 50n {vddd} 50.1n 0 70n 0 70.1n {vddd} 130n {vddd} 130.1n 0 150n 0 150.1n {vddd})
vd1 d1_src 0 pwl(0 0 30n 0 30.1n {vddd} 70n {vddd} 70.1n 0 90n 0 90.1n {vddd} 110n {vddd} 110.1n 0 150n 0 150.1n {vddd})
vd2 d2_src 0 pwl(0 0 30n 0 30.1n {vddd} 50n {vddd} 50.1n 0 70n 0 70.1n {vddd} 110n {vddd} 110.1n 0 150n 0 150.1n {vddd})
vd3 d3_src 0 pwl(0 0 30n 0 30.1n {vddd} 70n {vddd} 70.1n 0 90n 0 90.1n {vddd} 110n {vddd} 110.1n 0 150n 0 150.1n {vddd})
vd4 d4_src 0 pwl(0 0 30n 0 30.1n {vddd} 70n {vddd} 70.1n 0 90n 0 90.1n {vddd} 110n {vddd} 110.1n 0 130n 0 130.1n {vddd} 150n {vddd} 150.1n 0)
vd5 d5_src 0 pwl(0 0 30n 0 30.1n {vddd} 50n {vddd} 50.1n 0 70n 0 70.1n {vddd} 110n {vddd} 110.1n 0 130n 0 130.1n {vddd} 150n {vddd} 150.1n 0)
vd6 d6_src 0 pwl(0 0 30n 0 30.1n {vddd} 70n {vddd} 70.1n 0 90n 0 90.1n {vddd} 110n {vddd} 110.1n 0 130n 0 130.1n {vddd} 150n {vddd} 150.1n 0)
vd7 d7_src 0 pwl(0 0 30n 0 30.1n {vddd} 50n {vddd} 50.1n 0 70n 0 70.1n {vddd} 90n {vddd} 90.1n 0 110n 0 110.1n {vddd} 150n {vddd} 150.1n 0)
rclk clk_src clk 50
rrst rst_n_src rst_n 50
rd0 d0_src d0 50
rd1 d1_src d1 50
rd2 d2_src d2 50
rd3 d3_src d3 50
rd4 d4_src d4 50
rd5 d5_src d5 50
rd6 d6_src d6 50
rd7 d7_src d7 50

* DUT
xlogic vddd vss clk rst_n d0 d1 d2 d3 d4 d5 d6 d7
+ th0 th1 th2 th3 th4 th5 th6 th7 th8 th9 th10 th11 th12 th13 th14
+ bn0 bn1 bn2 bn3 thinstep_logic_harness

* LOADS
* 5 fF of estimated wire on each output, standing in for a driver's input.
xc_th0 th0 vss cparasitic c=5f
xc_th1 th1 vss cparasitic c=5f
xc_th2 th2 vss cparasitic c=5f
xc_th3 th3 vss cparasitic c=5f
xc_th4 th4 vss cparasitic c=5f
xc_th5 th5 vss cparasitic c=5f
xc_th6 th6 vss cparasitic c=5f
xc_th7 th7 vss cparasitic c=5f
xc_th8 th8 vss cparasitic c=5f
xc_th9 th9 vss cparasitic c=5f
xc_th10 th10 vss cparasitic c=5f
xc_th11 th11 vss cparasitic c=5f
xc_th12 th12 vss cparasitic c=5f
xc_th13 th13 vss cparasitic c=5f
xc_th14 th14 vss cparasitic c=5f
xc_bn0 bn0 vss cparasitic c=5f
xc_bn1 bn1 vss cparasitic c=5f
xc_bn2 bn2 vss cparasitic c=5f
xc_bn3 bn3 vss cparasitic c=5f

* CONTROL
.control
save v(clk) v(vddd) v(xlogic.th14_br) v(th0) v(th1) v(th2) v(th3) v(th4) v(th5) v(th6) v(th7)
+ v(th8) v(th9) v(th10) v(th11) v(th12) v(th13) v(th14) v(bn0) v(bn1) v(bn2) v(bn3)
tran 50p 190n
let half = v(vddd)[0] / 2
meas tran clk_to_th_rise trig v(clk) val=$&half rise=2 targ v(th14) val=$&half rise=1
meas tran clk_to_th_fall trig v(clk) val=$&half rise=3 targ v(th14) val=$&half fall=1
let rise_ns = clk_to_th_rise * 1e9
let fall_ns = clk_to_th_fall * 1e9
set rise_ns = "$&rise_ns"
set fall_ns = "$&fall_ns"
unlet half clk_to_th_rise clk_to_th_fall rise_ns fall_ns
* evenly spaced points from here on, so that a read instant is an index
linearize
let dt = time[1] - time[0]
let vsup = v(vddd)[floor(1n / dt)]
let bridge_high = v(xlogic.th14_br)[floor(50n / dt)]
* read instants and the code expected there
compose tread values 15n 28n 48n 68n 88n 108n 128n 148n 168n 176n 188n
compose expect values 128 0 255 90 165 127 129 240 15 128 128
let nerr = 0
let nchk = 0
let vhigh_min = vsup
let vlow_max = 0
let n = 0
while n lt length(tread)
  let at = floor(tread[n] / dt + 0.5)
  let msb = floor(expect[n] / 16)
  let lsb = expect[n] - 16 * msb
  let want = vector(19) * 0
  foreach k 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14
    let want[$k] = msb gt $k
  end
  let want[15] = lsb - 2 * floor(lsb / 2)
  let want[16] = floor(lsb / 2) - 2 * floor(lsb / 4)
  let want[17] = floor(lsb / 4) - 2 * floor(lsb / 8)
  let want[18] = floor(lsb / 8)
  let got = vector(19) * 0
  foreach k 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14
    let got[$k] = v(th$k)[$&at]
  end
  let got[15] = v(bn0)[$&at]
  let got[16] = v(bn1)[$&at]
  let got[17] = v(bn2)[$&at]
  let got[18] = v(bn3)[$&at]
  let i = 0
  while i lt 19
    if want[i]
      if got[i] lt vhigh_min
        let vhigh_min = got[i]
      end
      if got[i] lt 0.9 * vsup
        let nerr = nerr + 1
      end
    else
      if got[i] gt vlow_max
        let vlow_max = got[i]
      end
      if got[i] gt 0.1 * vsup
        let nerr = nerr + 1
      end
    end
    let nchk = nchk + 1
    let i = i + 1
  end
  let n = n + 1
end
echo "logic_errors = $&nerr"
echo "logic_checks = $&nchk"
echo "logic_vddd = $&vsup"
echo "logic_bridge_high = $&bridge_high"
echo "logic_high_min = $&vhigh_min"
echo "logic_low_max = $&vlow_max"
echo "logic_clk_to_out_rise_ns = $rise_ns"
echo "logic_clk_to_out_fall_ns = $fall_ns"
.endc

.end
