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
* The kit's MOS models stop with 'Timestep too small' (vvss#branch) at clock breakpoints under the defaults.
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
tran 10p 190n
let half = v(vddd)[0] / 2
meas tran clk_to_th_rise trig v(clk) val=$&half rise=2 targ v(th14) val=$&half rise=1
meas tran clk_to_th_fall trig v(clk) val=$&half rise=3 targ v(th14) val=$&half fall=1
linearize
let vsup = v(vddd)[100]
let bridge_high = v(xlogic.th14_br)[5000]
* read instants (10 ps steps) and the code expected there
compose tread values 1500 2800 4800 6800 8800 10800 12800 14800 16800 17600 18800
compose expect values 128 0 255 90 165 127 129 240 15 128 128
let nerr = 0
let vhigh_min = vsup
let vlow_max = 0
let n = 0
while n < length(tread)
  let at = tread[n]
  let msb = floor(expect[n] / 16)
  let lsb = expect[n] - 16 * msb
  let want = vector(19) * 0
  foreach k 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14
    let want[$k] = msb > $k
  end
  let want[15] = lsb - 2 * floor(lsb / 2)
  let want[16] = floor(lsb / 2) - 2 * floor(lsb / 4)
  let want[17] = floor(lsb / 4) - 2 * floor(lsb / 8)
  let want[18] = floor(lsb / 8)
  let got = vector(19) * 0
  foreach k 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14
    let got[$k] = v(th$k)[$&at]
  end
  foreach k 0 1 2 3
    let got[$k + 15] = v(bn$k)[$&at]
  end
  let i = 0
  while i < 19
    if want[i]
      if got[i] < vhigh_min
        let vhigh_min = got[i]
      end
      if got[i] < 0.9 * vsup
        let nerr = nerr + 1
      end
    else
      if got[i] > vlow_max
        let vlow_max = got[i]
      end
      if got[i] > 0.1 * vsup
        let nerr = nerr + 1
      end
    end
    let i = i + 1
  end
  let n = n + 1
end
echo "logic_errors = $&nerr"
echo "logic_checks = 209"
echo "logic_vddd = $&vsup"
echo "logic_bridge_high = $&bridge_high"
echo "logic_high_min = $&vhigh_min"
echo "logic_low_max = $&vlow_max"
let rise_ns = clk_to_th_rise * 1e9
let fall_ns = clk_to_th_fall * 1e9
echo "logic_clk_to_out_rise_ns = $&rise_ns"
echo "logic_clk_to_out_fall_ns = $&fall_ns"
.endc

.end
