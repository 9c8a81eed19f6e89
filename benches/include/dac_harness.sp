* A deck that includes this drives clksource, pdsource, rstsource and dsource0 to dsource7
* with logic levels on vddd.

* SUPPLIES
vdda vdda 0 {vdd}
vddd vddd 0 {vddd}
vsup vsup 0 {vdd}

* REFERENCE
* ref_cpin is the capacitance on the reference's output; a deck may set it again after this file.
.param ref_cpin=200f
xreference vdda vsup 0 iref thinstep_reference cpin={ref_cpin}

* INPUT DRIVERS
* Kit buffers on vddd give clk and pd a real source impedance and real edges.
xdriveclk clk clksource vddd 0 sg13g2_buf_4
xdrivepd pd pdsource vddd 0 sg13g2_buf_1

* LOGIC
xlogic vddd 0 clk rstsource dsource0 dsource1 dsource2 dsource3 dsource4 dsource5 dsource6 dsource7
+ th0 th1 th2 th3 th4 th5 th6 th7 th8 th9 th10 th11 th12 th13 th14
+ bn0 bn1 bn2 bn3
+ thinstep_logic_harness

* DUT
xdut vdda 0 iref pd clk
+ th0 th1 th2 th3 th4 th5 th6 th7 th8 th9 th10 th11 th12 th13 th14 bn0 bn1 bn2 bn3
+ outp outn thinstep_core

* OUTPUT LOADS
* The next stage: a 25.75 um square of MIM is 1.0 pF at typical.
xloadp outp 0 cap_cmim w=25.75u l=25.75u
xloadn outn 0 cap_cmim w=25.75u l=25.75u
