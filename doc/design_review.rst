Design review
=============

The plan of thinstep was reviewed by working concrete cases through it: headroom, range and
wake-up at the worst corner with real loads, the latch sequences of the benches, and the CPU time
of the longest run. A second reading of the plan against the specification added two cases
(S1 and S2). Each finding below keeps its failing case, its severity, the fix that went in and
the test or run that covers it. Results name their run; those of the CI run are on the four extracted blocks unless a row says otherwise.

.. list-table::
   :header-rows: 1
   :widths: 6 28 8 24 18 16

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Result so far
   * - R1
     - A DC sweep through the master-slave drivers lets ngspice restart a failed point from
       scratch, so a latch can settle anywhere and a half-steered unary cell puts about 8 LSB
       on one code with no error printed.
     - serious
     - The static deck drives the switch gates from its code table through kit inverters, with
       no bistable element in the deck, and steps the codes in time because the DC sweep
       restarted most codes (design notes). Its post fails a run with a gate between 10 % and
       90 % of vdda.
     - ``static`` at three corners; ``test_static_fails_on_one_mid_rail_gate``;
       ``make case-restart`` (``.options itl2=3``).
     - Linearity over 20 draws at each corner, extracted core: worst DNL 0.25, 0.31 and 0.21 LSB, worst INL 0.35, 0.42 and 0.30 LSB (typ, slow_cold, fast_hot), level check clean (clean-clone CI of commit 9453fce). The mid-rail test fails as it must. The DC sweep with itl2=3 is a make target outside CI and was not run in full this time.
   * - R2
     - Unit sigma counted at typical without the kit's absolute width and length terms reads
       2.6 % to 3.1 % at slow_cold for a 0.3 to 0.5 um wide MS, and the fixed-seed dnl row at
       slow_cold then fails for good.
     - serious
     - MS sized at slow_cold with all four kit terms: four 0.5/1.3 um devices under a
       1.0/0.5 um MD.
     - ``unit_mc`` (row ``unit_sigma``, 2.2 % at most, two seeds at typ in CI; ``make unit-mc``
       at the three corners), then ``dnl`` at slow_cold.
     - Unit sigma 1.57 to 1.68 % (typ), 1.88 to 2.01 % (slow_cold) and 1.35 to 1.45 % (fast_hot), two seeds of 200 units each, gated at the three corners by unit_sigma (clean-clone CI of commit 9453fce).
   * - R3
     - vbias carries 8 to 17 pF; a diode bank within the supply budget settles it to 0.1 % in
       64 to 95 ns at fast_hot, after the mirror nodes have recovered, so wake-up misses 100 ns.
     - serious
     - Budget at fast_hot, settle vbias to 0.2 %, and a boost of about 0.5 mA ended by an RC of
       rppd and MIM at release.
     - ``wakeup`` at three corners, printing vbias's settling and the mirror recovery;
       ``bias`` at three corners and at fast, 85 C, 1.08 V (``make bias-crossing``).
     - Wake-up on the extracted core 50.4, 41.8 and 40.8 ns, with mirror recovery of 18.8, 29.4 and 20.8 ns (clean-clone CI of commit 9453fce). The bias bench, own row bias_settle on the extracted bias and array, reads 50.3, 40.0 and 32.1 ns to 0.2 % of the array current with no overshoot (same run); at the crossings it reads 48.7 to 70.5 ns, and overshoots by 12.5 % at ff, 85 C, 1.32 V with slow passives and 2.2 % at tt, 1.32 V (README, Crossings).
   * - R4
     - A deck that starts in power-down never writes the latches, so a symmetric latch can sit at
       its trip point and the power-down figure depends on the solver.
     - serious
     - Every transient bench converts for two clock cycles before its event, power-down is
       entered from conversion, and every bench checks the switch gate levels.
     - ``powerdown`` at fast_hot; ``tests/cases/powerdown_flipped.sp`` with the latches forced
       to the opposite states (``make case-flipped``).
     - Power-down 0.457 uA at fast_hot, and 0.457 uA with every latch forced at the start to the state opposite to the normal run's; the goal powerdown_flipped_change_ua bounds the difference at 0.05 uA and passes (clean-clone CI of commit 9453fce).
   * - R5
     - A PMOS mirror cannot sink the reference current, and shunting iref to vss in power-down
       leaves a real reference on vdda drawing 10 uA, twice the power-down row.
     - serious
     - NMOS input diode and NMOS mirror into the PMOS cascode mirror; a series switch opens the
       pin in power-down; the bench reference is a kit PMOS source on vdda.
     - ``powerdown`` at fast_hot; ``bias`` at three corners (pin voltage and bank current).
     - Power-down 0.457 uA at fast_hot with the PMOS reference on vdda (clean-clone CI of commit 9453fce). Bias bench on the extracted bias: pin voltage 0.44, 0.53 and 0.36 V, pin current 9.98, 9.89 and 10.04 uA (typ, slow_cold, fast_hot).
   * - R6
     - With about 1,500 devices and 150 points a cycle the ramp costs about 22 minutes and CI
       about twice its 30 minute aim.
     - serious
     - Bank written as kit devices with m, static runs without drivers, every bench timed from
       its log.
     - CPU time of each bench in the README.
     - 261.5 CPU minutes and 41.5 minutes of wall time on 8 cores (clean-clone CI of commit 9453fce); the README's CPU table has every bench. The ramp takes 637 to 755 s a run.
   * - R7
     - A dummy TST with gate, drain and source on vss still has an uncontacted middle node, so
       LVS extracts 138 devices that the schematic lacks.
     - serious
     - Every dummy's middle node is contacted to vss, and the schematic leaves dummies out.
     - signoff LVS of the drawn array.
     - The drawn array matches its schematic in LVS, and the planted fault that leaves a dummy's middle node open is caught by LVS; thinstep_array ends SIGNOFF PASS (clean-clone CI of commit 9453fce).
   * - R8
     - A switch crossing at 60 % to 70 % of vdda turns both switches off at slow_cold and drops
       the tail below the 0.3 V that the TST needs.
     - minor
     - The drivers' cross-coupled output stage crosses high, so one switch is always on.
     - ``step`` at slow_cold (rows ``tail_msb`` and ``tail_lsb``, 0.3 V at least).
     - Lowest tail on the extracted core: 0.432 V (MSB cell) and 0.419 V (1-unit cell) at slow_cold, 0.619 and 0.601 V at typ, 0.806 and 0.785 V at fast_hot (clean-clone CI of commit 9453fce).
   * - R9
     - The 56 dBc SFDR budget was a median; the worst of 20 draws falls below it in about 29 %
       of seed sets.
     - minor
     - Budget 54 dBc for the worst draw; the stretch row is not assured.
     - The model's ``sfdr`` row at three corners over 20 seeds.
     - Model SFDR, worst of 20 draws: 57.98, 56.27 and 59.34 dBc at typ, slow_cold and fast_hot, so the 54 dBc budget holds and the 56 dBc stretch is met at every draw (clean-clone CI of commit 9453fce).
   * - S1
     - No row checks the 320 uA full scale. A bias bank of smaller units than the array's
       tracks its threshold poorly, and 20 mV at gm/ID near 8 /V moves full scale to about
       270 uA while every relative row still passes.
     - serious
     - The bank uses the array's own unit geometry, and the static bench sums the cell currents
       at every corner. The PMOS mirror's main devices were moved off the triode edge (24 kOhm
       cascode bias) and the bank has 129 units, which centres typ on 318.75 uA.
     - Own row ``full_scale``: 306 to 332 uA (318.75 uA within 4 %) from ``static``.
     - Full scale without mismatch 319.68, 306.97 and 330.06 uA (typ, slow_cold, fast_hot), met with 0.97 uA to spare at slow_cold (clean-clone CI of commit 9453fce). Over the 60 draws it runs from 293.80 to 355.36 uA with 24 draws outside the band (R11).
   * - S2
     - The plan made each unit one long MS under a cascode, the conventional source again, so
       the TST technique would surface only at layout.
     - serious
     - MS is a series stack of four short 0.5/1.3 um devices, five devices a unit and 1,275 in
       the array, with the CPU cost budgeted.
     - ``unit_mc``; CPU time of the ramp in the README.
     - The array has 1,275 devices (255 units of five). Unit sigma as for R2.
   * - R10
     - The first build's clean-clone CI took 300 to 430 CPU minutes (63 static runs of 3.3 to 4.7
       minutes, three ramps of about 35 minutes), and a 2-core machine gets 240 CPU minutes in
       the 120-minute limit.
     - serious
     - The static sweep became the ``linearity`` command bench (one ngspice session a draw), at
       reltol 1e-3; the ramp runs at reltol 3e-3 with a 4 ns maximum step. Samples, corners and
       limits are as locked and every code is simulated.
     - CPU table in the README from the run logs; ``.ci/run`` prints the total.
     - 261.5 CPU minutes in the clean-clone CI of commit 9453fce, 41.5 minutes of wall time on 8 cores: under 300, above the 200-minute aim, which is missed. Linearity 187.8 minutes (66 runs of 152 to 202 s), ramps 34.9 minutes. On 2 cores that is at least 131 minutes of wall time, over the 120-minute limit (R25). The same benches read 251.2 minutes at commit e46f671, 267.7 minutes at commit 5597b28 and 306.4 minutes on a slower host (commit 3c8d2db), 299.0 as now counted, about 290 with the operating points started at gmin stepping (an estimate), so the cap holds there by about 3 % only (design notes, "CI over 300 CPU minutes on a busier host").
   * - R20
     - Each ramp took about 35 minutes against its 45-minute time-out, and two extra processes
       on the host stopped all three with no output.
     - serious
     - Looser ramp tolerances and xtrtol 10 in the control block (design notes), time-outs at
       least twice the measured runs.
     - CPU table in the README; the ramp's run logs.
     - Ramps 637 to 755 s in the clean-clone CI of commit 9453fce with eight runs at once, so the 10-minute run is missed; the time-out of 40 minutes is 3.2 times the longest run, and all three ramps gave their figure (0.0017, 0.0017 and 0.0014 LSB). Attempts in the design notes.
   * - R11
     - Full scale spread from 263.7 to 353.0 uA over 60 draws, 31 outside 306 to 332 uA, mostly
       from the mirror's 1 um2 input devices and the bench reference.
     - serious
     - Full scale is stated against the reference (cell currents times 10 uA over the measured
       pin current). Three attempts at the bias mirror, with larger or held devices, are recorded in the design notes and doc/attempts/; none kept, since none met the band at every corner and the closest woke in 404 to 440 ns.
     - Own row ``full_scale_mismatch`` on ``linearity``, 20 draws at three corners.
     - Out of reach, printed as unmet and listed in signoff/pending. Linearity, extracted core: 308.25 to 348.42, 293.80 to 340.01 and 319.85 to 355.36 uA at typ, slow_cold and fast_hot, 24 of 60 draws outside (clean-clone CI of commit 9453fce). The row's `out_of_reach` names the records of the three attempts (doc/attempts/), and the design notes give the analysis.
   * - R12
     - Wake-up depends on the reference's output capacitance: an 8/8 um reference gave 35 %
       overshoot, and one near 0 pF loses the charge that the nominal 0.2 pF dumps at release.
     - serious
     - The datasheet states a range of reference output capacitance; wake-up is run at both
       ends.
       It names the source: 2/2 um sg13_lv_pmos on vdda, the benches' reference; a larger source device can miss the wake-up row, and an 8/8 um source does.
     - ``wakeup_no_cpin`` and ``wakeup_large_cpin`` (``make wakeup-cases``), own rows where they
       bite.
     - Extracted core, the benches of ``make wakeup-cases`` on the circuits of commit 11f116f: 75.2, 70.6 and 80.7 ns with 0 pF and 71.3, 91.4 and 77.1 ns with 0.5 pF (typ, slow_cold, fast_hot); the own rows read 80.7 ns (wakeup_no_cpin, fast_hot) and 91.4 ns (wakeup_large_cpin, slow_cold) in the clean-clone CI of commit 9453fce. 1 pF read 135.9 ns at slow_cold with only the array drawn, so the stated range stays 0 to 0.5 pF.
   * - R13
     - Wake-up was run after a 300 ns power-down only. A short one leaves charge on vbias for the
       boost to overfill, and a long one starts from nodes settled by leakage.
     - serious
     - The datasheet states the shortest power-down; wake-up is run after 20 ns and after 10 us.
     - ``wakeup_short`` and ``wakeup_long`` (``make wakeup-cases``).
     - Extracted core, commit 11f116f: 60.3, 56.6 and 62.3 ns after 20 ns and 51.7, 45.7 and 31.0 ns after 10 us (typ, slow_cold, fast_hot). Own row wakeup_short at fast_hot: 62.3 ns, met (clean-clone CI of commit 9453fce).
   * - R14
     - The TST's benefit on vbias was not measured, and the unit carries 3.1 um2 of gate with MS
       in triode.
     - serious
     - A long-channel baseline at the same unit sigma, with the same bias block and the boost
       scaled to its charge, run at typical beside the TST.
     - ``make baseline``; README table.
     - Typ, schematics, ``make baseline`` on the circuits of commit 0ae5012 with the wake-up deck at reltol 1e-3: the TST wakes in 52.24 ns against 47.93 ns, with 1190 against 1267 um2 of gate and 8.34 against 9.07 pF on vbias, 2.97 against 2.75 pC from 0 V, and 12.0 against 6.8 MOhm a unit. The TST does not wake faster; the design notes give the cause in figures, and the README has the table.
   * - R15
     - Power-down current was read 200 ns after entry, before leakage settled, and vddd was not
       reported.
     - minor
     - Read at 20 us with the change over the last microsecond and the vddd current printed.
     - ``powerdown`` at fast_hot.
     - 0.457 uA at fast_hot at 20 us, a change of 0.000 uA over the last microsecond, 0.134 uA from vddd (clean-clone CI of commit 9453fce); the flipped case reads the same. Met, and the 0.5 uA stretch too, after the drawn boost switch moved to 0.18 um (design notes).
   * - R16
     - Unit sigma was gated at typ only, while slow_cold read 2.01 % against 2.2 %.
     - minor
     - Row ``unit_sigma`` at the three corners.
     - ``unit_mc`` in CI.
     - 1.57 to 1.68 %, 1.88 to 2.01 % and 1.35 to 1.45 % at typ, slow_cold and fast_hot, two seeds each (clean-clone CI of commit 9453fce); met.
   * - R17
     - A raised low level of the switch gates would sit near 70 % of vdda at slow_cold, fail
       every gate-level check, and part from the levels of the sweep's inverters.
     - minor
     - None needed: the drivers keep the high crossing with full-rail levels, as built.
     - The gate-level checks of every transient bench and of ``linearity``.
     - No change. The gate-level checks of the linearity, step, wakeup, ramp, switch_step and driver_skew benches passed at the three corners: no switch gate lay between 10 % and 90 % of vdda at any checked instant (clean-clone CI of commit 9453fce).
   * - R18
     - A linearity run that also holds a driver step and ``.noise`` for every draw can cost more
       than the sweep; 63 such runs exceed the CI budget.
     - serious
     - The block runs are sized to what the model needs: eight cell patterns in the sweep's
       session, one ``.noise`` sweep of 51 points, and a driver step of four codes that gives
       the settling lag and the binary glitch from the major transition. trtol 50 in the sweep,
       and reltol 1e-3 in the wake-up and supply decks (design notes).
     - CPU table in the README; linearity run logs.
     - 261.5 CPU minutes in the clean-clone CI of commit 9453fce: under the 300-minute cap, above the 200-minute aim, which is missed. A linearity run costs 152 to 202 s, of which the sweep 119 to 168 s, ``.noise`` 5 to 7 s and the driver step 24 to 32 s (README, CPU table).
   * - R19
     - One ngspice circuit cannot hold the latch drivers and the DC-type runs, and a second
       circuit loaded in the same session draws its mismatch again.
     - minor
     - The cell patterns share the sweep's session and draw; the ``.noise`` run and the driver
       step are separate sessions of the same command at the same corner.
     - The linearity bench's structure; ``model_agreement``; ``test_model_decks_compose``.
     - Model INL against the transistor INL of the same draw within 0.030 to 0.043 LSB over the 60 draws and 3 nominal runs (row limit 0.25 LSB), and model DNL within 0.012 LSB (clean-clone CI of commit 9453fce).
   * - R21
     - The full-scale step shows a glitch against the step's direction at each transition, and
       clock feedthrough with the code held; the glitch depends on which cells switch.
     - serious for the model
     - The model's error area of a code change carries a glitch term in the weight of the
       binary cells that switch, beside the settling of the step. The step bench prints the
       full-scale glitch (area and peak against the step) and the clock feedthrough, and the
       datasheet states them with the glitch of the major transition.
     - The model's driver step; the step bench at three corners; ``test_step_glitches_and_feedthrough``.
     - Step bench, extracted core: full-scale glitch 21.5 to 22.5 pV s against the step with a peak of 19 to 36 LSB, and clock feedthrough of 0.14 to 0.15 LSB, at the three corners. The model's driver step: glitch of the major transition 2.69, 3.05 and 2.61 pV s at typ, slow_cold and fast_hot; worst SFDR 56.27 dBc at slow_cold draw 10 (clean-clone CI of commit 9453fce).
   * - R22
     - The wake-up cases kept 13 % margin (86.8 ns at slow_cold with 0.5 pF on the reference) with
       three blocks still schematic, and the drawn bias adds wiring to the mirror nodes and vbias.
     - serious
     - The case rows stay in CI and run on the drawn core; the drawn bias's boost was mended for
       its faster mirror (timer 10 % shorter) and its leakage (boost switch at 0.18 um), so that
       it does not overshoot (design notes).
     - ``wakeup_short``, ``wakeup_no_cpin`` and ``wakeup_large_cpin`` on the extracted core.
     - Met: 62.3 ns (fast_hot), 80.7 ns (fast_hot) and 91.4 ns (slow_cold), so the 0.5 pF case keeps 8.6 % margin, 4.6 ns less than before; its mirror nodes take 70 ns to recover after the pin's charge dump (clean-clone CI of commit 9453fce).
   * - R23
     - Stale results in the review table: R1 named the static bench and first-build figures, R2
       said that unit sigma at slow_cold and fast_hot was not gated in CI.
     - minor
     - Every row's result is taken again from the current CI run, which is named.
     - This table at each landing.
     - Done for every row from the clean-clone CI of commit 9453fce, whose figures are those of commits 0ae5012, 5597b28 and e46f671 to the printed digit; rows whose figures come from make targets outside CI name their commit.
   * - R24
     - The crossings were last run before the model and the wake-up deck's reltol change.
     - minor
     - ``make crossings`` again on the drawn core.
     - The README's crossings table.
     - Run on the extracted core at commit 11f116f: every row met at every crossing (wake-up 37.4 to 66.2 ns, settling 7.41 to 10.10 ns, full scale 307.92 to 329.08 uA, model INL error 0.028 to 0.040 LSB).
   * - R25
     - CI took 259 CPU minutes before the core was drawn, and a 2-core machine runs about 210 in
       the 120-minute limit; the drawn core and the pair push the total up.
     - serious
     - Partly: the drawn blocks are simulated from Magic's netlists reduced by thinstep/extracted.py
       (shorted dummies dropped, parallel fingers merged), the block rows are short benches, and
       the README states the 2-core shortfall with its figure. No gate is eased.
     - CPU total printed by ``.ci/run``; the README's CPU table.
     - 261.5 CPU minutes (clean-clone CI of commit 9453fce), 251.2 at commit e46f671 and 267.7 at commit 5597b28: under the 300-minute cap, above the 200-minute aim; 306.4 on a slower host before the count was corrected and the operating points started at gmin stepping. A 2-core machine needs at least 126 to 134 minutes, over the 120-minute limit, stated in the README as unmet.
   * - R26
     - The bias bank written as five kit devices of m = 129 cannot match 129 separate drawn
       stacks in LVS, because series devices never merge.
     - serious
     - The bank is drawn as five rows of the array unit's fingers, each row one device of the stack
       with its internal node shared.
     - LVS of thinstep_bias.
     - LVS matches; thinstep_bias ends SIGNOFF PASS (clean-clone CI of commit 9453fce).
   * - R28
     - bias_settle read on vbias to 0.2 % would allow 2 to 4 LSB of full-scale error.
     - serious
     - The row reads the array's summed tail current within 0.2 % of its final value, loaded by the
       extracted array that thinstep_bias lists with its layout.
     - ``bias_settle`` at the three corners; the whole DAC's ``wakeup``.
     - 50.3, 40.0 and 32.1 ns against 90 ns (clean-clone CI of commit 9453fce); wake-up 50.4, 41.8 and 40.8 ns.
   * - Switch row
     - The switches' own row as a DC tail voltage cannot see a capacitance-only extraction.
     - minor
     - switch_step: a full-scale step of the switches with their loads and 1 pF, gates from kit
       inverters, with the lowest tail printed beside it.
     - ``switch_step`` at the three corners.
     - 7.67, 9.00 and 6.45 ns against 12 ns; lowest tails 0.401 V (MSB) and 0.342 V (1-unit cell) at slow_cold, with the inverters' mid-rail crossing (clean-clone CI of commit 9453fce).
   * - R27, R29
     - The quadrature pair judged on schematics and its gain ratio not set by the arrays alone
       (R27); crosstalk read after the disturbance has decayed (R29).
     - serious
     - They belong to the quadrature pair, which is not built yet.
     - The pair's own configurations, when built.
     - Not built; no result.
