* The bridges are referred to node 0, so a bench must keep vss at 0 V. The compiled logic
* comes from benches/logic/build.sh (make logic).

.subckt thinstep_logic_harness vddd vss clk rst_n d0 d1 d2 d3 d4 d5 d6 d7
+ th0 th1 th2 th3 th4 th5 th6 th7 th8 th9 th10 th11 th12 th13 th14
+ bn0 bn1 bn2 bn3

* INPUT BRIDGES
* One threshold at half of vddd, so no input is ever unknown; 10 ps delays.
ain [rst_n clk d7 d6 d5 d4 d3 d2 d1 d0]
+ [rst_n_dg clk_dg d7_dg d6_dg d5_dg d4_dg d3_dg d2_dg d1_dg d0_dg] logic_adc
.model logic_adc adc_bridge in_low={vddd/2} in_high={vddd/2} rise_delay=10p fall_delay=10p

* LOGIC
* Vectors are MSB first: inputs[9:0] = {rst_n, clk, d[7:0]}, outputs[18:0] = {bn[3:0], th[14:0]}.
alogic [rst_n_dg clk_dg d7_dg d6_dg d5_dg d4_dg d3_dg d2_dg d1_dg d0_dg]
+ [bn3_dg bn2_dg bn1_dg bn0_dg th14_dg th13_dg th12_dg th11_dg th10_dg th9_dg th8_dg th7_dg th6_dg th5_dg th4_dg th3_dg th2_dg th1_dg th0_dg] logic_rtl
.model logic_rtl d_cosim simulation="ivlng" delay=100p
+ sim_args=["$ROOT/build/logic/thinstep_logic.vvp"]

* OUTPUT BRIDGES
* 0 to vddd with 100 ps edges; an unknown output shows at mid-supply.
aout [bn3_dg bn2_dg bn1_dg bn0_dg th14_dg th13_dg th12_dg th11_dg th10_dg th9_dg th8_dg th7_dg th6_dg th5_dg th4_dg th3_dg th2_dg th1_dg th0_dg]
+ [bn3_br bn2_br bn1_br bn0_br th14_br th13_br th12_br th11_br th10_br th9_br th8_br th7_br th6_br th5_br th4_br th3_br th2_br th1_br th0_br] logic_dac
.model logic_dac dac_bridge out_low=0 out_high={vddd} out_undef={vddd/2}
+ input_load=1f t_rise=100p t_fall=100p

* KIT BUFFERS
xbuf_th0 th0 th0_br vddd vss sg13g2_buf_1
xbuf_th1 th1 th1_br vddd vss sg13g2_buf_1
xbuf_th2 th2 th2_br vddd vss sg13g2_buf_1
xbuf_th3 th3 th3_br vddd vss sg13g2_buf_1
xbuf_th4 th4 th4_br vddd vss sg13g2_buf_1
xbuf_th5 th5 th5_br vddd vss sg13g2_buf_1
xbuf_th6 th6 th6_br vddd vss sg13g2_buf_1
xbuf_th7 th7 th7_br vddd vss sg13g2_buf_1
xbuf_th8 th8 th8_br vddd vss sg13g2_buf_1
xbuf_th9 th9 th9_br vddd vss sg13g2_buf_1
xbuf_th10 th10 th10_br vddd vss sg13g2_buf_1
xbuf_th11 th11 th11_br vddd vss sg13g2_buf_1
xbuf_th12 th12 th12_br vddd vss sg13g2_buf_1
xbuf_th13 th13 th13_br vddd vss sg13g2_buf_1
xbuf_th14 th14 th14_br vddd vss sg13g2_buf_1
xbuf_bn0 bn0 bn0_br vddd vss sg13g2_buf_1
xbuf_bn1 bn1 bn1_br vddd vss sg13g2_buf_1
xbuf_bn2 bn2 bn2_br vddd vss sg13g2_buf_1
xbuf_bn3 bn3 bn3_br vddd vss sg13g2_buf_1
.ends thinstep_logic_harness
