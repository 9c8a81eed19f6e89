# Design notes

Each entry is a failure met while building thinstep, with its cause and the fix that went in.

## TST unit too small at slow_cold
- Seen: with MS as four 0.5/1.0 um devices the unit Monte Carlo read 2.45 % current sigma at slow_cold, above the 2.2 % that the 15-to-16 step needs.
- Cause: gm/ID at 1.25 uA rises to about 9 /V at ss and -40 C, and the kit's absolute 4 nm width term does not shrink with area.
- Fix: MS lengthened to four 0.5/1.3 um devices (2.6 um2). The unit bench then read 1.86 % to 2.05 % at slow_cold over two seeds of 200 units (schematic, `make unit-mc`).

## Transient benches far over their CPU budget
- Seen: a 400 ns transient of the array and switches alone took 287 s with 8,300 time points, which put the ramp above an hour.
- Cause: ngspice caps its internal step at the print step when no maximum step is given, so `tran 20p` forced a 20 ps step through quiet stretches.
- Fix: every transient bench passes its maximum step explicitly (0.2 ns for step, 0.5 ns for wake-up and supply, 1 ns for ramp and power-down). The same 200 ns run took 12.8 s with 427 points against 68.6 s with 4,143 points at a 50 ps cap. Settled outputs agreed within 1 uV, and mid-slew values within 1.9 mV, so the step bench, which times the last entry into 0.5 LSB, keeps the finer 0.2 ns cap.
- Seen next: the first 400 ns of the ramp, with the logic in d_cosim, took 230 s and 4,777 points, so the whole ramp would have needed about 50 minutes.
- Cause: ngspice lowers trtol from 7 to 1 as soon as an XSPICE device is in the deck. Most points then sit in the first nanosecond after each clock edge.
- Fix: `xtrtol=7` in the sign-off options. The same run took 143 s and 2,720 points, and the 16 sampled output levels agreed with the trtol 1 run within 0.1 uV. The ramp, which reads settled levels only, sets trtol 20 in its own deck: 2,106 points and 76 s for the same stretch, again with the same levels within 0.1 uV.

## Static sweep far over its CPU budget, and lost draws
- Seen: the 256-code DC sweep of the static bench took about 4.3 s a code, about 18 minutes a draw, against 20 draws at three corners in CI. With KLU it still took 5 to 7 minutes a draw, and 6 of the 60 draws of a full run stopped at a code where gmin stepping, source stepping and the transient fallback all failed.
- Cause: about 80 % of the code changes fail to converge from the previous point, and ngspice restarts each of those with dynamic gmin stepping. The kit's PSP models, compiled through OSDI, carry no voltage limiting, so Newton diverges when a switch pair changes over and its high-impedance tail moves. Longer iteration limits, looser tolerances, ideal loads, a make-before-break code table and gates ramped through the inverters' supplies did not help.
- Fix: the KLU solver (`klu` in the sign-off options), which gave the same outputs within 1 nV and cut the DC time sixfold, and a static deck that steps the codes in time. Each code is held 10 ns with 100 ps edges from the code table through the kit inverters and read 0.5 ns before the next, about 200 s a draw with no restart. Over four slow_cold draws it gave DNL within 0.005 LSB and INL within 0.002 LSB of the DC sweep, and it finished the draw that the sweep had lost. The DC sweep stays as the restart case (tests/cases/static_restart.sp, `make case-restart`).

## Logic in d_cosim stopped at clock breakpoints
- Seen: under ngspice's defaults (trapezoidal integration, reltol 1e-3) the logic smoke bench stopped with "timestep too small" on the ground branch at a clock edge.
- Fix: `method=gear reltol=1e-4` for every bench, set once in the sign-off configuration.

## Drivers: slow falling input at slow_cold
- Seen: a 1-to-0 input took 1.27 ns from the clock edge to the switch gates at slow_cold, twice the 0-to-1 delay.
- Cause: the rising slaveb went through two small PMOS devices in series against the keeper.
- Fix: a wider master inverter PMOS and slave PMOS pass gate, and clockb taken from clock rather than from clk, so the PMOS pass opens first. Both directions now take 0.6 to 0.7 ns.

## Drivers: keepers that could not be overwritten
- Seen: at slow_cold the outputs never switched.
- Cause: the minimum-length keeper NMOS, chosen for its low leakage, held against the pass gate.
- Fix: a foot device in each keeper pull-down, switched off by the latch's own clock phase while the latch is open. It costs no leakage.

## Drivers: leakage at fast_hot
- Seen: 385 nA of driver leakage with the clock stopped at fast_hot.
- Cause: in this kit a longer lv NMOS leaks more. A 0.15/1 um keeper NMOS leaked about 6 nA against 0.5 nA at minimum length.
- Fix: minimum-length keeper NMOS devices, and l = 0.18 um on the PMOS devices that are off in hold, which brought the block to 103 nA.

## Drivers: binary cells switching early
- Seen: the four binary cells switched 50 to 70 ps ahead of the unary cells.
- Cause: their switch gates carry 1 to 8 fingers against 16.
- Fix: dummy switch fingers with drain and source on vdda make up the missing load, and all 19 cells now switch within 2 ps of each other. The same dummies with drain and source on vss overloaded the gates, because their channel then stays inverted.

## Bias: NMOS mirror current moved with its drain
- Seen: the plain NMOS mirror was off by -8 % to +8 % over the corners.
- Cause: the sink's drain sits at the PMOS input, from 0.33 V at slow_cold to 0.74 V at fast_hot, and a single lv NMOS moves 16 % to 40 % per volt even at 2 um length.
- Fix: self-cascoded stacks of three devices with a common gate (32/0.3 over 8/0.3 over 2/0.5) on both sides, about 1 % per volt.

## Bias: slow input node with a resistor-biased cascode
- Seen: mirror settling of 50 to 65 ns after release.
- Cause: a resistor-biased NMOS cascode put about 16 kOhm behind the 200 fF of the pin, an 8 to 10 ns time constant.
- Fix: the self-cascoded stacks above need no bias resistor, which roughly halves the impedance at the pin.

## Bias: charge dumped from the pin at release
- Seen: the mirror overshot by about 40 % at fast_hot just after release.
- Cause: in power-down the reference charges the pin to vdda, and at release that charge overfills the input node at high supply.
- Fix: none in the mirror. Compensation capacitors from pd, a filter on the sink gate and a switched auxiliary diode each slowed the other corners more than they helped, so the boost charge is sized with the dump included.

## Bias: boost charge equal at every corner
- Seen: a timer tripping at an inverter threshold gave the same boost charge at every corner, while slow_cold and the 1.08 V cases need about 40 % more because the mirror starts later there.
- Fix: a skewed detector that trips near vdda minus a PMOS threshold, so the pulse is 8.3 ns at slow_cold and 3.7 ns at fast_hot.

## Bias: PMOS mirror in triode at slow_cold
- Seen: unit current 20 % low at slow_cold with 2/0.5 um PMOS devices.
- Cause: their source-gate voltage reached 0.73 V and pushed the NMOS sink into triode.
- Fix: wider and shorter PMOS devices at 10 uA each, with a 16 kOhm rppd setting the cascode gate (24 kOhm since; see "Full scale high at fast_hot").

## Bias: PMOS half of the input switch
- Seen: a transmission gate at the pin dropped 110 mV at slow_cold through its PMOS alone, against 12 mV through the NMOS.
- Fix: the PMOS was removed, leaving an 8/0.2 um NMOS switch, which also trims the charge dumped at release.

## Wake-up leans on the reference's recovery
- Seen: with the bench reference's PMOS devices enlarged from 2/2 um to 8/8 um, to cut the bench's own mismatch, the bias bench read 35 % to 39 % overshoot, 136 ns to 162 ns vbias settling and 81 ns to 92 ns mirror recovery at the three corners.
- Cause: with the iref pin open in power-down the reference source falls into triode, and its larger capacitance dumps more charge into the pin at release, which the boost timing does not cover.
- Fix: none yet. The bench keeps the 2/2 um reference of about 1 MOhm, for which wake-up meets its row, and the sensitivity stays listed in the review table. A pin that is held near its working voltage in power-down, without drawing the reference current, would remove it.

## Full scale spreads with mismatch
- Seen: over the static bench's 60 draws full scale ran from 267 uA to 359 uA, against 318.75 uA within 4 %, and from 263.7 uA to 353.0 uA (31 draws outside) after the bias change below. Without mismatch it reads 319.1 uA at typ.
- Cause: the bias mirror's NMOS input devices (2/0.5 um, 1 um2) carry about 4 % current sigma each, so the diode and sink together give near 6 %, and the bench's 2/2 um PMOS reference adds about 3 %. The array units average out, so the gain error comes from the bias alone.
- Fix: full scale is now stated against the measured pin current, which removes the bench reference's own spread. Against the pin, on the extracted array at each corner's own supply, the 20 draws still run from 281.6 to 343.5 uA at typ, 265.9 to 337.6 uA at slow_cold and 294.4 to 349.5 uA at fast_hot (`make full-scale-draws`, an operating point of bias, array and switches a draw, within 0.2 uA of the linearity bench at nominal). In scratch copies with the kit's mismatch switched off in all but one group (mm_ok=0), typ leaves a sigma of 16.4 uA from the NMOS mirror alone, 7.5 uA from the PMOS mirror, 1.05 uA from the bank and 0.26 uA from the array. Every device of the NMOS stacks sets the current, so enlarging only the bottom one left 11 to 13 uA.
- Tried, none kept (20 draws at each corner, wake-up on the extracted array):
  - NMOS stacks 32/0.3, 8/0.3 um over four 4/1 um devices: 306 to 326, 294 to 319 and 315 to 333 uA; wake-up 72, 80 and 72 ns, which would take the 0 pF reference case (82.8 ns at fast_hot) past 100 ns.
  - NMOS stacks 48/1.5, 12/1.5, 6/6 um and PMOS main devices 24/1.8 um: sigma 2.5 to 3.1 uA, 312.1 to 322.4, 303.1 to 314.9 and 318.9 to 328.1 uA, so slow_cold still misses by 2.9 uA; the gate area on the two 10 uA nodes grows from 46 to 986 um2 and wake-up from 52 to 420 ns.
  - The same with the mirror gates held through power-down by switches at the stack sources or drains instead of clamped: 240 to 270 ns, and 160 to 173 ns with 16/1.2 um PMOS devices. Cutting the drains moves the channel charge under the held gates (the cascode node falls by 0.33 to 0.47 V), and the PMOS gate then recovers with a time constant of about 30 ns.
- Out of reach with a 10 uA reference. The current sigma of a mirror device goes as the root of ((gm/ID)^2 AVT^2 + Abeta^2) / (W L), while its gate capacitance goes as W L, and at release the 10 uA must bring that capacitance back by about the device's overdrive. The product of the variance and the node's recovery time is therefore set by the reference current and the kit's coefficients, whatever the area. Today the mirrors give about 5.7 % sigma (NMOS stacks 5.2 %, PMOS mirror 2.4 %) and recover in 15 to 21 ns. The band of 4 % over 60 draws needs about 1.3 %, a 19-fold smaller variance, so at 10 uA the mirror nodes would recover in roughly 300 to 400 ns, as the second attempt found (404 to 440 ns). Moving the ratio of 16 into the NMOS mirror would not help, because the diode on the 10 uA node keeps its own term while the sink's larger area only averages the sink's share. The row carries `out_of_reach` with the three attempts and stays printed as unmet with its best figure. A reference several times larger would lower the product in proportion, at a cost in supply current and a change of the interface.
- Left: the row stays pending. Below 2 uA of sigma at slow_cold the 16-fold PMOS gate and the NMOS stacks need several hundred um2 of gate on nodes that the 10 uA must charge at release, which no variant did within 100 ns. A larger current on the PMOS gate, the ratio of 16 moved off the 10 uA node, or a full-scale trim would each change the plan. The tails also sit 0.15 V below the bank's drain at slow_cold and 0.09 and 0.34 V above it at typ and fast_hot, which at 25 uA/V (12 MOhm a unit) moves the nominal by -5.8 and +4.4 uA. A diode-connected bank cannot put its drain above its gate, and a follower from a replica switch runs out of supply at 1.08 V.

## Full scale high at fast_hot
- Seen: without mismatch full scale read 334.0 uA at fast_hot, over the 332 uA edge of its band, against 322.7 uA at typ and 309.5 uA at slow_cold (static bench, schematic).
- Cause: four terms, each rising from slow_cold to fast_hot, taken apart with the bias bench (vtail at 0.45 V and 0.82 V, and a sense source on the bank in a scratch copy): the bench reference reaching the pin, 9.90 to 10.04 uA (1.4 %); the NMOS 1:1 mirror, 0.996 to 1.013 (1.7 %), since its sink's drain runs 0.33 to 0.74 V while the pin runs 0.51 to 0.35 V; the PMOS 16:1 mirror, 0.997 to 1.010 (1.3 %), since its main devices sat at 0.15 V, at the triode edge, where an 8.6 mV shift of the cascode sources moved the copy 1 %; and the array against the bank, 0.988 to 1.020 (3.2 %), since the tails run 0.445 to 0.82 V while the bank's drain sits at vbias, 0.60 to 0.50 V.
- Tried: PMOS cascodes at 0.5 um instead of 0.2 um (0.2 % less spread, vbias settling 19 to 27 ns slower); the NMOS stacks' upper devices at 0.6 um (0.4 % less spread, but with the 24 kOhm resistor below the slow_cold mirror recovery went from 16 to 31 ns); an NMOS cascode biased by a resistor, at 0.3 um (worse, 1.3 to 3 % over 0.5 V of drain); MD at 2/1 um in the unit (array term from 3.2 % to 1.75 %, for 48 % more gate capacitance on vbias). None of these was kept.
- Fix: the PMOS cascode bias resistor from 16 to 24 kOhm, which gives the main devices 0.20 to 0.23 V and cuts the PMOS term to 0.6 % (the NMOS term, its sink now at 0.25 V at slow_cold, stays at 1.7 %), and a bank of 129 units instead of 128, which centres typ on 255 x 1.25 uA. Static bench, schematic, no mismatch: 319.09, 306.91 and 329.11 uA at typ, slow_cold and fast_hot, so the row is met, with 0.9 uA to spare at slow_cold. Wake-up moved from 48.8, 45.8 and 40.3 ns to 51.9, 51.6 and 41.1 ns (wakeup bench, schematic), and the boost still does not overshoot (timer 7 % longer does not, 10 % longer overshoots by 0.03 % at fast_hot).
- Left: the array term. A bank whose drain followed the tails would need a level shift and a second loop around vbias, which the plan rules out.

## Planted fault aimed at a row that already failed
- Seen: the first planted fault, a bias mirror ratio of 20 with the bank left at 128 units, was aimed at the full_scale row, which then turned out to miss at fast_hot without any fault.
- Cause: a fault must turn a passing item into a failing one, and full_scale does not pass at every corner.
- Fix: the planted fault is now the iref series switch with its gate on vdda, aimed at powerdown_current, which passes at 0.607 uA and reads 10.6 uA with the fault.

## Goal on the power-down case named no figure
- Seen: the goal comparing the flipped power-down case with the normal one stopped the sign-off run with an error, because the case bench had no row and so was never run.
- Fix: an own row powerdown_current_flipped runs the case at fast_hot, and the goal compares the two rows' figures (spec.powerdown_current_flipped and spec.powerdown_current).

## CI far over its CPU budget, and ramps stopped at their time-out
- Seen: a clean-clone CI took 300 to 430 CPU minutes against an aim of 200, in 63 static runs of 3.3 to 4.7 minutes and three ramps of about 35 minutes. With two other processes on the host, all three ramps reached their 45-minute time-out and printed nothing.
- Cause: the ramp spends about 270 time points a code, 60 of them after each clock edge, and the static sweep about 28 points a code. Both ran at reltol 1e-4, which the logic benches need and which these two do not, since they read settled levels only.
- Fix: the ramp sets reltol 3e-3, vntol 10 uV, abstol 0.1 nA and a 4 ns maximum step in its own deck, which cut it to 54 points a period and 642 s at typ on a busy host (step error 0.0034 LSB against 0.0008 LSB before). The linearity deck sets reltol 1e-3, which halved its run (212 s to 111 s at typ, nominal) with DNL, INL and full scale unchanged to four digits. Time-outs are at least twice the measured runs.
- Tried on the linearity deck at typ, nominal, none kept: holds of 3 ns instead of 10 ns (106 s, and the read levels moved by 0.022 LSB because vbias had not settled), 1 ns edges (159 s), 20 ps edges (more iterations), a breakpoint-free B-source code table (173 s), trapezoidal integration (16,700 Newton iterations against 15,400), a 5 ns maximum step (4 % fewer iterations). The cost is about 15,000 Newton iterations of 8 ms each, mostly at the code changes, where a PWL corner forces a small step that must then grow again.
- Tried on the ramp over its first 300 ns: trtol 50 and itl4 40 left the points unchanged, and a breakpoint-free clock made of a tanh gave wrong codes, so neither was kept.
- Left: with the extracted array and the wake-up cases, clean-clone CI reads 244.2 to 267.9 CPU minutes, 170 to 185 of them in the linearity bench. A linearity run costs 163 to 170 s pinned to two cores too, so a 2-core machine would need 122 to 134 minutes for the sign-off runs, over CI's 120-minute limit. The 200-minute aim is not met.

## Power-down bench stepping through a stopped clock
- Seen: with the power-down read moved from 300 ns to 20 us, one run at fast_hot had not finished after 5 CPU minutes.
- Cause: the stopped clock was a pulse source multiplied by a step, and the pulse source still set a breakpoint at each of its edges, so ngspice stepped finely every 10 ns through the quiet stretch.
- Fix: the clock of the power-down bench is written out edge by edge, and the run takes about 45 s. The current settles within 1 us at fast_hot (0.590 uA at 300 ns, 0.446 uA at 1 us, 0.447 uA from 3 us on).

## Array layout: Via2 pair too close
- Seen: the first DRC of the drawn array reported 18 V2.b errors at the vbias strap.
- Cause: the two Via2 on each vbias line sat 0.4 um apart, which leaves 0.21 um of space against 0.22 um.
- Fix: the vias are 0.5 um apart, and DRC has been clean since.

## Array layout: wiring loads far over the estimates
- Seen: the first cut carried 884 fF of wiring on vbias against the 300 fF estimate, and 118 to 178 fF on each unary tail against 40 fF.
- Cause: each row had its own vbias line, the gate spine was 0.3 um wide, the drain jogs ran over the gates, and the tail tracks sat on a 0.6 um pitch at 0.3 um wide.
- Fix: rows are mirrored in pairs that share one vbias line and the vss rails, the spine is 0.16 um wide with a pad only at its contact, the jogs run beside the gates, and the tracks sit on a 0.8 um pitch at 0.2 um wide. The extracted array now carries 580 fF on vbias and 66 to 92 fF on each unary tail, still about twice the estimates, and is 14 um shorter.
- Left: about 123 fF of coupling from vbias to the tails, about 12 fF a unary tail, where the Metal3 tail tracks cross the gate fingers and the vbias lines. A column has too few poly-free positions for its nine tracks. With the extracted array, wake-up, step settling and full scale still meet their rows at the three corners (README).

## TST wakes no faster than a long-channel unit
- Seen: at typical the DAC woke to 0.5 LSB in 48.6 ns with the TST array and in 42.0 ns with an array of single 0.55/6.0 um units (`make baseline`, both arrays as schematics without wiring loads). With the earlier estimated wiring loads in the core the two read 51.9 and 46.5 ns. These have the TST's equivalent W/L of 1/10.9 (Analog CMOS Modules Design Automation Using Trapezoidal Associations of Transistors, section 2.1) and the same unit sigma at slow_cold, 1.96 % against 1.97 % over ten seeds. Both share one bias block, with the boost resistor scaled to the charge that each array takes from 0 V. A unit sized instead to carry the TST's current at the same vbias (0.42/6.62 um, 1.95 %) woke in 51.4 ns with the estimated loads.
- Cause: the TST's gate load is its MS devices in triode, 22.7 fF of the unit's 24.7 fF at the operating point, about 8.7 fF/um2 against 3.8 fF/um2 for MD in saturation and 8.2 fF/um2 for a long device. At equal sigma a long unit needs only 2.8 to 3.3 um2, so the TST saves no gate area (1190 um2 on vbias against 1267 and 1068 um2). The equivalent W/L of equations 2.1 to 2.5 also misses the kit's short devices: four 0.5/1.3 um in series carry 23 % less than one 0.5/5.2 um, so the TST bank sits 53 mV higher and needs 2.97 pC from 0 V against 2.75 pC.
- Kept: the TST, whose output resistance at a 0.63 V tail is 12.0 MOhm against 6.8 MOhm (equal W/L) and 8.1 MOhm (equal current). No change was made to the array.

## Linearity bench at 1.2 V at every corner
- Seen: at the crossings, the linearity bench gave the same full scale at fast_hot_low (1.08 V) as at fast_hot (1.32 V), 324.71 uA, and the same at analog_low and analog_high as at typ.
- Cause: the command composes its deck from signoff's corner header and the deck, and the deck's own `.param vdd=1.2` came after the header's value and overrode it. Decks run by signoff itself were not affected, because signoff sets the corner's parameters again after the deck's.
- Fix: the command drops the deck's own values of every parameter that the header sets, and fails when the header sets no vdd. Every linearity figure at slow_cold and fast_hot was run again.

## Ramp over 10 minutes a run
- Seen: with the extracted array the ramp took 943 s at typ and fast_hot and over 1,000 s at slow_cold on a shared host, against 10 minutes a run, and its 25-minute time-out was no longer twice the run.
- Cause: the time follows the number of time points, about 60 ms each with 4.8 Newton iterations, quiet points included. The four clock-edge breakpoints of a period and the step growth after them take about 20 of the 52 points a period, and 600 s allows about 38. The deck's trtol and xtrtol options had no effect, because with the logic's bridges in the circuit ngspice reads trtol from the xtrtol variable, which the sign-off options set to 7 before the deck.
- Tried over the first 1,000 ns, against a reference at reltol 1e-4 and a 1 ns maximum step: xtrtol 20, 30 and 50 (timestep too small at typ at 1.40 us and at slow_cold at 3.49 us, 911 ns and 310 ns), itl4 40, gmin 1e-10, gear order 3, a 10 ns maximum step, looser vntol and abstol (3 % fewer iterations), trapezoidal integration with reltol 1e-2 (levels 0.018 LSB off), chgtol 1e-12 (wrong output), clock and data edges of 1 ns (wrong codes) and 2 ns (code 32 0.29 LSB off).
- Fix: `set xtrtol=10` in the control block, 909, 906 and 789 s at typ, slow_cold and fast_hot, read levels within 0.0016 LSB of the reference, and a 40-minute time-out. In clean-clone CI runs the three ramps took 679 to 816 s with eight runs at once. The 10-minute run is not met.


## Noise analysis without an operating point
- Seen: the model's `.noise` session at mid-scale stopped with "Too many iterations without convergence", after an `.op` of the same circuit had converged through dynamic gmin stepping.
- Cause: the noise analysis solves its own operating point again, and the input source vload had no AC value.
- Fix: `itl1=400` in the noise deck and `ac 1` on vload. The session then converges through gmin stepping and takes about 9 s, most of it the operating point. Which of the two changes was needed was not separated. The separate `.op` was dropped to save its 7 s, so the noise session reads no gate levels; its switch gates come from kit inverters with rail inputs, as in the sweep, whose levels are checked.

## Model runs over the CPU budget
- Seen: with a driver step of seven codes at a 0.2 ns maximum step (47 s) beside the sweep (about 160 s) and the noise session (9 s), a linearity draw would have taken about 215 s. A first cut with six codes at a 0.5 ns maximum step (about 37 s) still gave 304.8 CPU minutes in a clean-clone CI run (200 s a linearity run), over the 300-minute cap.
- Tried on the driver step, against the 0.2 ns run at typ: a 1 ns maximum step (34 s, the settled full-scale level 2.8 mV off), trtol 20 (major-transition areas moved by 1.3 pV s), reltol 3e-3 (30 s, the full-scale glitch lobe 16 % lower). Its operating point alone takes about 6 s, through gmin stepping, and `rshunt` did not avoid that. On the sweep, against the normal deck at typ and slow_cold: holds of 6 ns (levels up to 0.16 LSB off), maximum steps of 5 and 10 ns (8 % faster, levels 0.03 LSB off), reltol 3e-3 and 1e-2 (4 % and 7 % faster), looser vntol and abstol (5 %), backward Euler (slower), the sparse solver instead of KLU (16 % slower, so .noise could not join the sweep's session), trtol 20 and 50 (9 % and 12 % faster, levels within 0.003 LSB), and a Gray code order with one cell changing a step (INL moved by 0.024 LSB; its time was not compared under equal load).
- Fix: trtol 50 in the sweep, and a driver step of four codes (127, 127, 128, 127) at a 0.5 ns maximum step. The six-code step had fitted four glitch terms: settling areas of -4.7 to -4.8 pV s a unit for unary and binary cells alike, and a glitch that does not change sign with the step of 0.27 to 0.34 pV s a binary unit against 0.025 to 0.035 pV s a unary unit. The four-code step fits the settling and the binary glitch alone from the major transition, which moved the model's SFDR by 0.03 to 1.1 dB against the four-term fit over six runs of the CI above (typ, slow_cold and fast_hot without mismatch, and three draws). A single glitch term for every unit switched, fitted the same way, moved it by up to 8 dB, so it was not used. The glitch of the full-scale step and the clock feedthrough, which the model does not need, are read from the step bench instead.
- Also: reltol 1e-3 in the wake-up and supply decks, as in the ramp. At typ the wake-up run went from 246 to 151 s and its time from 52.80 to 53.46 ns, and the supply run from 200 to 112 s and its current from 0.53327 to 0.53360 mA. The step bench, whose settling sits 1.9 ns inside its row at slow_cold, keeps reltol 1e-4.
- Left: the aim of 200 CPU minutes for the whole of CI is missed (README, CPU table).

## Glitch of the major transition read as nothing
- Seen: the first measure of the glitch impulse, the area of the output's excursion against the step's direction, read 0.003 pV s at the 127-to-128 change at typ, while the error areas of that change and of 128-to-127 read -1.9 and +11.5 pV s.
- Cause: at the major transition the binary cells' glitch goes the same way in both directions, so it adds to one direction's settling and takes from the other's rather than showing as a lobe against the step.
- Fix: the glitch impulse of the major transition is the mean of the error areas of the two directions, in which the one-LSB settling cancels. The full-scale step keeps the lobe against its direction, as read in review.

## Planted model fault gave no value
- Seen: in the clean-clone CI of commit a9b3360 the switch-source slip did not fail sfdr_nominal; the linearity command stopped at every corner with "the driver step does not rise from 127 to 128", so the row gave no value and signoff counted the fault as not caught.
- Cause: the slip leaves cell 7 without a path on outp below code 128, so the major transition falls instead of rising. The model took its LSB in volts from that step's own levels and refused a step that did not rise.
- Fix: the model takes the LSB in volts from its static transfer, fitted to the sweep's cell patterns, and no longer requires the step to rise. With the slip the model's SFDR reads 40.62 dBc at typ (against 68.57 dBc without it), and the fault is caught at the three corners in the clean-clone CI of commit e3e31da.

## Extracted blocks far over the CPU budget
- Seen: Magic's extraction gives one device a finger, so the drawn bias came out as 773 devices (the bank's five rows of 129 fingers alone are 645) and the switches as 510, against 38 and 42 in the schematics. With the bank and switches typed out finger by finger, a linearity draw at typ took 248 s in its sweep, 16 s in `.noise` and 46 s in the driver step, against 159, 11 and 29 s side by side, which would have put the linearity bench alone near 300 CPU minutes.
- Cause: each finger is a PSP evaluation at every Newton iteration. The drawn array also carries 345 dummy devices with all four terminals on vss, which the schematic leaves out and LVS drops.
- Fix: `make extracted` takes Magic's netlist of each block from its own configuration (`signoff extract`) and thinstep/extracted.py drops every element whose terminals share one net and merges parallel fingers of one size into a kit device with m, keeping the mean junction areas and every capacitor. signoff/thinstep.toml simulates that netlist through its `extracted` key, and signoff checks that it matches the schematic and holds Magic's capacitance. The block configurations keep Magic's own netlist for their rows. With the array reduced, the sweep took 137 s against 167 s side by side, with every figure unchanged to the printed digit.
- Note: a merged device draws one mismatch value for its m fingers, as the schematic's kit devices with m do, so the bank's statistics are those of the schematic.

## Switches layout: first DRC and LVS runs
- Seen: LVS found swn15, swn16 and swn17 each one gate short; DRC flagged Pin.e at the vss label; LVS then reported a dummy resistor reaching vss only through the substrate.
- Cause: the Metal1 that stretches a short gate bar out to its via stack was drawn toward the cell's centre, away from the via; the label box stuck out of the tie's Metal1, which the tie primitive draws 0.02 um inside its Activ; the top and bottom vss rails met only through the substrate.
- Fix: the stretch spans from the bar to the via on either side, the label sits inside the rail, and Metal1 straps join the rails at both ends of the block.

## Switches: outputs coupled to each other
- Seen: with the output buses 0.3 um apart, outp and outn each carried 109 fF, 30 fF of it to each other, which counts about twice in a differential step.
- Fix: the buses 0.9 um apart (the block 0.6 um taller): 89.8 fF each, 9.45 fF between them, and 0.07 fF of difference between the two outputs.
- Also: the switch_step figure moves with the maximum time step (7.73 ns at 0.1 ns, 7.67 ns at 0.2 ns, 7.18 ns at 0.5 ns at typ), so the bench keeps the 0.2 ns step of the whole DAC's step bench.

## Bias layout: first DRC and LVS runs
- Seen, in turn: M1.b notches where the tie primitive's Metal1 stopped 0.02 um short of an abutting rail; V1.b between a bus via and a bar-pad via 0.18 um apart; CntB.a1 and CntB.b2 where overlapping tie boxes merged their contacts into bars; pSD.b between two ties 0.18 um apart; EXTB.c between the timer resistor and a tie; V1.c1 at an rppd head, whose Metal1 is only 0.3 um long; M3.c1, M4.c1 and V2.c1 at stacked vias on line ends. LVS found gate shorted to cascode, pdb shorted to vdda, and NMOS stack rails joined to vss only through the substrate.
- Fix: full Metal1 over the ties, one via where a pad meets a bus, abutting instead of overlapping ties, a pSD bridge, the resistors 0.1 um lower, the head via 0.28 um from the body, line ends past their vias, the cascode bar's Metal1 started at its right end to keep the break to the gate bar, the pdb stack moved clear of the gate clamp, and the stack rails joined to the bank's tie in Metal1.

## Bias: fingering moved the mirror
- Seen: on the extracted block the input node sat 18.6 mV above the schematic's at slow_cold, and the bias bench read 2.6 % overshoot there.
- Cause: the NMOS stacks drawn as 0.5 and 2 um fingers moved their threshold (narrow channel), and the 8/0.2 um input switch drawn as two 4 um fingers sat in weak inversion at slow_cold.
- Fix: stack fingers of 4, 4 and 1 um, which leaves 14 mV (input 0.517 V against 0.503 V), and the input switch as one 8 um finger.

## Bias: drawn mirror woke faster and the boost overshot
- Seen: the extracted bias overshot the final array current by 0.49 % at fast_hot and 0.24 % at slow_cold, against 0.2 % at most in the plan, where the schematic overshoots by nothing.
- Cause: the drawn fingers share their diffusions, so the mirror nodes carry less drain junction than the schematic's single-finger devices (the 32 um sink's drains 6.1 pF a um2 of area and 35 um of perimeter in the extraction, against 10.9 and 64.7 um in the model's default). The gate and cascode nodes come back sooner at release, and the fixed boost then overfills vbias. With the wiring capacitors removed the extracted block overshot 7.5 %, so the wiring is not the cause.
- Fix: the timer resistor 10 % shorter (38 instead of 42 kOhm). The bias bench reads 51.2, 42.1 and 34.3 ns to 0.2 % of the array current at typ, slow_cold and fast_hot with no overshoot, against 44.1, 41.7 and 44.0 ns before.

## Drivers layout: first DRC runs and the clock wiring
- Seen: DRC off-grid errors in the 8 um, six-finger clock PMOS (1.3333 um a finger); CntB.a1 where a 0.15 um and a 0.4 um device shared a diffusion; clock and clockb at 182 and 170 fF against 15 fF estimated; binary cells crossing 14 to 27 ps late.
- Cause: the finger width is off the 5 nm grid; the row primitive places a single contact at the bottom of a wider diffusion rather than in its middle; every cell had clock and clockb columns side by side and the two spines ran together (83 fF between them); the binary cells' dummy gate bars faced 15 vdda strip ends (2.7 fF more on swp and swn).
- Fix: 1.33 um fingers (7.98 um, within LVS's 1 %); separate chains with the least Activ gap, joined in Metal1; spines through the middle of each cell between the clocked NMOS and PMOS rows, 1.5 um apart, with feed columns in the middle cell only (66 and 59 fF); each dummy as one horizontal finger with a single poly contact (6 to 9 ps).

## Drivers: skew set by the clock wiring
- Seen: the drawn drivers read 32.7, 8.3 and 35.1 ps of driver_skew at typ, slow_cold and fast_hot, against 20 ps, all of it in the 127-to-128 change, where some cells rise and others fall; the 0-to-255 change read 7.8 to 9.3 ps. The schematic alone read 32, 32 and 24 ps without wire loads and 11 to 13 ps with the 15 fF estimates.
- Cause: the old slave raised swn from slaveb directly but swp through one more inverter, and balanced the two with the lag of clockb behind clock. That lag follows the clock wiring, by about 1.1 ps a fF at typ and 2.6 ps a fF at slow_cold, so no buffer size held all three corners with the drawn spines (twice the clock buffer gave 102, 125 and 74 ps).
- Fix: a symmetric slave. Two pass gates copy masterb and a static copy of master into pulln and pullp, which drive the output stage directly, so whichever output rises waits for an NMOS pass on clockb. On the schematic with 66 and 59 fF on the spines the skew reads 1.97, 3.62 and 1.86 ps, against 51, 141 and 17 ps for the old slave with the same loads.
- Seen next, on the drawn symmetric slave: falling cells 8 to 14 ps behind rising ones (21.9, 32.7 and 16.5 ps). With 10 fF on both pull nodes the schematic puts falling cells 15 ps late at typ, because a falling cell's pullp discharges into mastercopy while masterb sags charging pulln.
- Fix: pullp placed to carry about 1 fF less wiring than pulln. The drawn block reads 12.3, 15.8 and 9.8 ps, all of it now in the spread of the binary cells (next note).
- Left: the binary cells' dummy fingers were sized as the schematic's ng=15 device, which takes 7.64 fC of gate charge from 0 to 1.2 V against 10.8 fC for the same width drawn as fingers. With the schematic switches as the load (the driver_skew bench) the binary cells cross 10 to 15 ps late; with the drawn switches they cross 14 to 24 ps early at typ. Neither is a row; the dummies were not resized.

## Drivers: feedthrough into the held switch gates
- Seen: with the first drawn drivers the whole DAC's step bench read 0.85 LSB of feedthrough with the code held, against 0.14 to 0.16 LSB with the schematic drivers, so the held output left its 0.5 LSB band at each rising clock edge and settling read 50.7 ns at every corner against 12 ns.
- Cause: the master changes at the rising edge whenever the next code differs, while the slave and the switch gates hold. In the extraction swn had 2.37 fF to the slave node, whose column ran beside it over the cell's height, and slave and slaveb had 3.4 to 4.6 fF to masterb. With the symmetric slave, masterb still had 3.3 fF to th and master 2.9 fF to mastercopy, and pulln dipped 51 mV (24 mV on the schematic) while clockb still held the NMOS pass open, which left 0.21 to 0.24 LSB.
- Fix: the held nets (pulln, pullp, swp, swn) mirrored on either side of the cell behind vss shield columns that run through the master section too, and the master's columns next to its devices. The step bench on the drawn core reads 0.15, 0.15 and 0.14 LSB of feedthrough and 8.73, 10.77 and 7.22 ns of settling at typ, slow_cold and fast_hot, and the skew bench prints the held gates' disturbance, 1.1 to 1.6 mV.

## Drivers layout: second drawing, DRC and LVS runs
- Seen, in turn: LVS found clock split in two and DRC flagged M3.c and M3.c1 at the spine ends; a pullp to mastercopy coupling of 1.7 fF; M3.d at the 0.7 um jumpers; M2.b between the edge shields and the vdda straps at the block's ends.
- Cause: the spines ended 2.0 um past the outer cells, short of their clock stubs at 2.2 um; the pass gate's outer mastercopy stub ran 0.21 um from the pullp column; 0.7 um jumpers are under the Metal3 minimum area; the straps sat inside the shields' space.
- Fix: spines reaching 2.5 um past the outer cells; the pull node's stub taken on the inner diffusion, 1 um from the switching stub, with held and switching jumpers a level apart; short jumpers grown to 0.72 um; the straps moved out, so the block is 0.3 um wider.

## Bias: drawn boost switch leaked in power-down
- Seen: power-down current at fast_hot read 0.510 uA on the drawn core, over the 0.5 uA stretch that the schematic met (0.446 uA). The drawn bias alone added 0.056 uA; each other drawn block added less than 0.002 uA.
- Cause: the boost switch, 20/0.13 um drawn as ten 2 um fingers, off in power-down with its drain on the clamped vbias. On the schematic, ten 2 um devices leaked 120 nA from the bias's supply against 65 nA for the single 20 um device, and two 10 um devices 110 nA; at 0.18 um fourteen 2 um fingers leaked 76 nA.
- Fix: the switch at 20/0.18 um in the same ten fingers, and the boost resistor 0.6 um shorter for the extra 80 Ohm. Power-down reads 0.457 uA at fast_hot, and the bias bench 50.3, 40.0 and 32.1 ns to 0.2 % of the array current with no overshoot.

## Planted circuit faults on drawn blocks
- Seen: with every block simulated from its extraction, a fault patched into a schematic alone left the extraction unmatched, and signoff gave its row no value.
- Fix: each circuit fault changes the schematic and the drawn block alike, and its build step (`make extracted`) draws and extracts the copy again. The iref switch now takes its gate from pd instead of pdb, and cell 7's outp switch has its source strap run on to tail8, as the schematic slip did before; both pass DRC and LVS in their block configurations.
- Seen on the way: a first model fault, cell 7's switch pair with its gates crossed, took the transistor DNL to 36 LSB but left the model's SFDR at 58.6 to 59.0 dBc, so sfdr_nominal did not fail and signoff counted the fault as not caught. The model builds its transfer from the cells' currents and the code table, so it does not see a cell that steers the wrong way; model_agreement over the draws would. The source slip changes cell 7's current below code 128 and reads 40.61 dBc at typ.
- Also: the flipped power-down case forced the old slave's nodes by name; it now forces master, masterb, mastercopy, pulln and pullp by their extracted names (xd0_master and so on), and reads 0.457 uA at fast_hot, as the normal run does.

## Bias: shorter timer resistor left its wire behind
- Seen: with the timer resistor's two segments shortened from 40.4 to 36.4 um, `signoff extract` of the bias block reported pd_delayed and timer unmatched in LVS, and moving the wire's end instead shorted pd_delayed to timer.
- Cause: the segments' far heads moved 4 um left, past the end of the Metal2 from the pd_delayed output, which was drawn from the output towards the heads and no longer reached them; stretched the other way it crossed the timer's line.
- Fix: the segments start 4 um further right, so their heads, and every wire to them, stay where they were. DRC and LVS are clean.

## First CI on the drawn core failed
- Seen: the first clean-clone CI of the drawn core (commit 959f093) failed. The flipped power-down case stopped on an `.ic` syntax error, full_scale_mismatch stopped with "there is no file" for each of its out_of_reach entries, the goal on the flipped case then had no figure, and the array's planted fault did not apply ("1 out of 1 hunk FAILED").
- Cause: the case still forced the old slave's nodes; `out_of_reach` names the files that record the attempts, and it had been given the attempts' descriptions as text; the array's fault patch had been made against the script before its layers and drawing class moved into layout/primitives.py, so its context lines no longer matched.
- Fix: the case forces the new nodes by their extracted names (the design note on planted faults); the three attempts are recorded in doc/attempts/ and named there; the patch was made again from the current script. The next clean-clone CI (commit 0ae5012) exited 0.

## Planted fault left behind by a redrawn via stack
- Seen: the CI of commit f347d53 exited 1. The iref switch fault did not apply ("2 out of 2 hunks FAILED" on layout/bias.py), so signoff's faults step ended in error; every row and the other faults were as before.
- Cause: the bias script's via stacks had moved to the shared via primitive in commit 303f0ae, which changed the lines around the fault's hunks, and the patch was not made again.
- Fix: the patch was made again from the current script, with the same three changes to the schematic and the layout; all four fault patches apply to the current tree with `git apply --check`.

## CI over 300 CPU minutes on a busier host
- Seen: the clean-clone CI of commit 3c8d2db printed cpu_minutes = 306.4, over the 300-minute cap, against 265.6 for the same benches on the same drawn blocks at commit 0ae5012 (the GDS of every block is unchanged between the two). Its linearity runs took 168 to 232 s against 157 to 199 s. The nominal typ sweep of that run took 175 s beside seven other runs and 128 s alone on the same machine afterwards.
- Cause: the times are wall times of each run, which stretch with the load of the host. Two counting errors of thinstep/cputime.py added to them: a planted fault's folder was timed from its patch to the end of its nested sign-off run, whose runs are counted again in their own folders (7.8 minutes), and the three DRC decks, which run side by side in one folder, were timed as one.
- Fix: thinstep/cputime.py times each command from its own command file to its log and leaves out a fault's nested run; the same run then reads 299.0 minutes. And every operating point of every bench had failed plain Newton before it converged through gmin stepping, so the sign-off options start at gmin stepping (`noopiter`). On typ sample 1 the `.noise` session's operating point went from 688 to 288 iterations (11.6 to 5.8 s) and the sweep's from 382 to 281, with the sweep's and the driver step's outputs identical to the last digit and the noise density within 2e-10 of itself; the step and wake-up at typ read 8.732 and 50.444 ns, as before.
- Result: the clean-clone CIs of commits 5597b28, e46f671 and 9453fce printed cpu_minutes = 267.7, 251.2 and 261.5 (linearity 158 to 204, 143 to 186 and 152 to 202 s a run), with every figure the same to the printed digit. On the slower host of commit 3c8d2db the total would be about 290 minutes (299.0 less about 9 minutes of operating points, an estimate), so the cap holds there by about 3 % only, and the 200-minute aim is still missed.
