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

## Logic in d_cosim stopped at clock breakpoints
- Seen: under ngspice's defaults (trapezoidal integration, reltol 1e-3) the logic smoke bench stopped with "timestep too small" on the ground branch at a clock edge.
- Fix: `method=gear reltol=1e-4` for every bench, set once in the sign-off configuration.
