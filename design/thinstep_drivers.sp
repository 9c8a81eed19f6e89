.subckt thinstep_driver vdda vss clock clockb d swp swn

* MASTER
* The keeper's pull-down is cut by clockb while the master is open, so the pass gate never
* fights it. A long NMOS keeper would need no foot but leaks ten times more at fast_hot.
xmasterpassn d clock master vss sg13_lv_nmos w=0.3u l=0.13u $ passes the low level from buf_1
xmasterpassp d clockb master vdda sg13_lv_pmos w=0.45u l=0.13u $ passes the high level from buf_1
xmasterinvn masterb master vss vss sg13_lv_nmos w=0.4u l=0.13u $ pulls pulln low through its pass gate
xmasterinvp masterb master vdda vdda sg13_lv_pmos w=1u l=0.18u $ pulls pulln up through the PMOS pass at slow_cold, 0.18 um leaks a third of 0.13 um
xmasterkeepn master masterb masterfoot vss sg13_lv_nmos w=0.15u l=0.13u $ minimum, and minimum length leaks least in this kit
xmasterfoot masterfoot clockb vss vss sg13_lv_nmos w=0.15u l=0.13u $ minimum, only has to hold
xmasterkeepp master masterb vdda vdda sg13_lv_pmos w=0.15u l=1u $ weak, so the pass NMOS writes a low without a fight

* SLAVE
* Two pass gates copy masterb and its inverse into pulln and pullp, which drive the output stage
* directly. Whichever output rises, its pull-up gate falls through an NMOS pass opened by clockb, so
* both directions take the same path and the rising and falling cells cross together.
xmastercopyn mastercopy masterb vss vss sg13_lv_nmos w=0.4u l=0.13u $ static copy of master, which is too weak to drive a pass gate
xmastercopyp mastercopy masterb vdda vdda sg13_lv_pmos w=0.8u l=0.18u $ static copy of master, 0.18 um for leakage
xpullnpassn masterb clockb pulln vss sg13_lv_nmos w=0.4u l=0.13u $ carries the falling pulln, which turns on the swn pull-up
xpullnpassp masterb clock pulln vdda sg13_lv_pmos w=0.8u l=0.13u $ carries the rising pulln
xpullppassn mastercopy clockb pullp vss sg13_lv_nmos w=0.4u l=0.13u $ same as the pulln pass gate
xpullppassp mastercopy clock pullp vdda sg13_lv_pmos w=0.8u l=0.13u $ same as the pulln pass gate
xpullnkeepn pulln pullp slavefoot vss sg13_lv_nmos w=0.15u l=0.13u $ minimum, as in the master
xpullpkeepn pullp pulln slavefoot vss sg13_lv_nmos w=0.15u l=0.13u $ minimum, as in the master
xslavefoot slavefoot clock vss vss sg13_lv_nmos w=0.3u l=0.13u $ cut while the slave is open, so the pass gates never fight the keepers
xpullnkeepp pulln pullp vdda vdda sg13_lv_pmos w=0.15u l=1u $ weak, loses to the pass gate
xpullpkeepp pullp pulln vdda vdda sg13_lv_pmos w=0.15u l=1u $ weak, loses to the pass gate

* OUTPUT STAGE
* Each output can fall only through the other output, so the rising gate is above the NMOS
* threshold before the falling one leaves the rail and the gates cross near 0.9 of vdda.
* Without a holding PMOS the falling output floats high for up to one inverter delay before
* the other output pulls it down. Every steady state drives both outputs.
* The gates overshoot vdda by 0.1 to 0.15 V for about 0.2 ns in each change, because the tail
* rises while both switches conduct.
xswnup swn pulln vdda vdda sg13_lv_pmos w=1u l=0.18u $ fast rise into a 16-finger switch gate (about 7 fF)
xswndowncross swn swp swnstack vss sg13_lv_nmos w=0.6u l=0.13u $ stack of two, slower than the rise to keep the crossing high
xswndown swnstack pulln vss vss sg13_lv_nmos w=0.6u l=0.13u $ stack of two, as above
xswpup swp pullp vdda vdda sg13_lv_pmos w=1u l=0.18u $ fast rise into a 16-finger switch gate (about 7 fF)
xswpdowncross swp swn swpstack vss sg13_lv_nmos w=0.6u l=0.13u $ stack of two, slower than the rise to keep the crossing high
xswpdown swpstack pullp vss vss sg13_lv_nmos w=0.6u l=0.13u $ stack of two, as above
.ends thinstep_driver

.subckt thinstep_drivers vdda vss clk
+ th0 th1 th2 th3 th4 th5 th6 th7 th8 th9 th10 th11 th12 th13 th14 bn0 bn1 bn2 bn3
+ swp0 swp1 swp2 swp3 swp4 swp5 swp6 swp7 swp8 swp9 swp10 swp11 swp12 swp13 swp14 swp15 swp16 swp17 swp18
+ swn0 swn1 swn2 swn3 swn4 swn5 swn6 swn7 swn8 swn9 swn10 swn11 swn12 swn13 swn14 swn15 swn16 swn17 swn18

* CLOCK BUFFER
* clockb is taken from clock, so it lags by one inverter. Every output change waits for clockb to
* open an NMOS pass, so the lag moves all cells alike.
xclockinn clockin clk vss vss sg13_lv_nmos w=1.48u l=0.13u ng=2 $ light load on the off-chip buf_4
xclockinp clockin clk vdda vdda sg13_lv_pmos w=2.24u l=0.13u ng=2 $ light load on the off-chip buf_4
xclockn clock clockin vss vss sg13_lv_nmos w=4.44u l=0.13u ng=6 $ 19 drivers, the clockb inverter and the drawn spine
xclockp clock clockin vdda vdda sg13_lv_pmos w=8u l=0.18u ng=6 $ off with the clock stopped, so 0.18 um for leakage
xclockbn clockb clock vss vss sg13_lv_nmos w=2.22u l=0.13u ng=3 $ 19 drivers and the drawn spine, one inverter behind clock
xclockbp clockb clock vdda vdda sg13_lv_pmos w=3.36u l=0.13u ng=3 $ 19 drivers and the drawn spine, one inverter behind clock

* DRIVERS
xd0 vdda vss clock clockb th0 swp0 swn0 thinstep_driver
xd1 vdda vss clock clockb th1 swp1 swn1 thinstep_driver
xd2 vdda vss clock clockb th2 swp2 swn2 thinstep_driver
xd3 vdda vss clock clockb th3 swp3 swn3 thinstep_driver
xd4 vdda vss clock clockb th4 swp4 swn4 thinstep_driver
xd5 vdda vss clock clockb th5 swp5 swn5 thinstep_driver
xd6 vdda vss clock clockb th6 swp6 swn6 thinstep_driver
xd7 vdda vss clock clockb th7 swp7 swn7 thinstep_driver
xd8 vdda vss clock clockb th8 swp8 swn8 thinstep_driver
xd9 vdda vss clock clockb th9 swp9 swn9 thinstep_driver
xd10 vdda vss clock clockb th10 swp10 swn10 thinstep_driver
xd11 vdda vss clock clockb th11 swp11 swn11 thinstep_driver
xd12 vdda vss clock clockb th12 swp12 swn12 thinstep_driver
xd13 vdda vss clock clockb th13 swp13 swn13 thinstep_driver
xd14 vdda vss clock clockb th14 swp14 swn14 thinstep_driver
xd15 vdda vss clock clockb bn0 swp15 swn15 thinstep_driver
xd16 vdda vss clock clockb bn1 swp16 swn16 thinstep_driver
xd17 vdda vss clock clockb bn2 swp17 swn17 thinstep_driver
xd18 vdda vss clock clockb bn3 swp18 swn18 thinstep_driver

* BINARY LOAD MATCH
* The binary switches have 1, 2, 4 and 8 fingers against 16 in a unary cell. Each dummy adds the
* missing fingers, with drain and source on vdda, so every driver sees the same gate load and
* all 19 outputs switch within a few ps of each other.
xmatchp15 vdda swp15 vdda vss sg13_lv_nmos w=7.5u l=0.13u ng=15 $ 15 missing fingers
xmatchn15 vdda swn15 vdda vss sg13_lv_nmos w=7.5u l=0.13u ng=15 $ 15 missing fingers
xmatchp16 vdda swp16 vdda vss sg13_lv_nmos w=7u l=0.13u ng=14 $ 14 missing fingers
xmatchn16 vdda swn16 vdda vss sg13_lv_nmos w=7u l=0.13u ng=14 $ 14 missing fingers
xmatchp17 vdda swp17 vdda vss sg13_lv_nmos w=6u l=0.13u ng=12 $ 12 missing fingers
xmatchn17 vdda swn17 vdda vss sg13_lv_nmos w=6u l=0.13u ng=12 $ 12 missing fingers
xmatchp18 vdda swp18 vdda vss sg13_lv_nmos w=4u l=0.13u ng=8 $ 8 missing fingers
xmatchn18 vdda swn18 vdda vss sg13_lv_nmos w=4u l=0.13u ng=8 $ 8 missing fingers
.ends thinstep_drivers
