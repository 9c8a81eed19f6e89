Design review
=============

The plan of thinstep was reviewed by working concrete cases through it: headroom, range and
wake-up at the worst corner with real loads, the latch sequences of the benches, and the CPU time
of the longest run. A second reading of the plan against the specification added two cases
(S1 and S2). Each finding below keeps its failing case, its severity, the fix that went in and
the test or run that covers it. Results are from the schematic unless a row says otherwise.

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
     - Static over 20 draws at each corner in CI: worst DNL 0.29, 0.35 and 0.25 LSB, worst INL 0.42, 0.51 and 0.36 LSB (typ, slow_cold, fast_hot), level check clean. The mid-rail test fails as it must. The DC sweep with itl2=3 is a make target outside CI and was not run in full this time.
   * - R2
     - Unit sigma counted at typical without the kit's absolute width and length terms reads
       2.6 % to 3.1 % at slow_cold for a 0.3 to 0.5 um wide MS, and the fixed-seed dnl row at
       slow_cold then fails for good.
     - serious
     - MS sized at slow_cold with all four kit terms: four 0.5/1.3 um devices under a
       1.0/0.5 um MD.
     - ``unit_mc`` (row ``unit_sigma``, 2.2 % at most, two seeds at typ in CI; ``make unit-mc``
       at the three corners), then ``dnl`` at slow_cold.
     - Unit sigma 1.57 % to 1.68 % (typ), 1.88 % to 2.01 % (slow_cold), 1.35 % to 1.45 % (fast_hot), two seeds of 200 units each from ``signoff sim``. The slow_cold and fast_hot figures are not gated in CI yet.
   * - R3
     - vbias carries 8 to 17 pF; a diode bank within the supply budget settles it to 0.1 % in
       64 to 95 ns at fast_hot, after the mirror nodes have recovered, so wake-up misses 100 ns.
     - serious
     - Budget at fast_hot, settle vbias to 0.2 %, and a boost of about 0.5 mA ended by an RC of
       rppd and MIM at release.
     - ``wakeup`` at three corners, printing vbias's settling and the mirror recovery;
       ``bias`` at three corners and at fast, 85 C, 1.08 V (``make bias-crossing``).
     - Wake-up 51.9 ns (typ), 51.6 ns (slow_cold), 41.1 ns (fast_hot), with mirror recovery of 15.9, 16.3 and 21.1 ns, after the cascode bias resistor went from 16 to 24 kOhm for full scale (S1). The bias bench settles vbias in 45 to 55 ns at the three corners and in 73 ns at ff, 85 C, 1.08 V, with no overshoot. Mirror recovery is 14 to 21 ns, over the 10 ns budget line. Wake-up also depends on the reference source: an 8/8 um reference gave 35 % overshoot (design notes).
   * - R4
     - A deck that starts in power-down never writes the latches, so a symmetric latch can sit at
       its trip point and the power-down figure depends on the solver.
     - serious
     - Every transient bench converts for two clock cycles before its event, power-down is
       entered from conversion, and every bench checks the switch gate levels.
     - ``powerdown`` at fast_hot; ``tests/cases/powerdown_flipped.sp`` with the latches forced
       to the opposite states (``make case-flipped``).
     - Power-down 0.602 uA at fast_hot, and 0.602 uA with every latch forced at the start to the state opposite to the normal run's (difference 0.0007 uA). The goal powerdown_flipped_change_ua bounds the difference at 0.05 uA in CI.
   * - R5
     - A PMOS mirror cannot sink the reference current, and shunting iref to vss in power-down
       leaves a real reference on vdda drawing 10 uA, twice the power-down row.
     - serious
     - NMOS input diode and NMOS mirror into the PMOS cascode mirror; a series switch opens the
       pin in power-down; the bench reference is a kit PMOS source on vdda.
     - ``powerdown`` at fast_hot; ``bias`` at three corners (pin voltage and bank current).
     - Power-down 0.602 uA at fast_hot with the PMOS reference on vdda. Pin voltage 0.43 V (typ), 0.51 V (slow_cold), 0.35 V (fast_hot); pin current 9.98, 9.90 and 10.04 uA.
   * - R6
     - With about 1,500 devices and 150 points a cycle the ramp costs about 22 minutes and CI
       about twice its 30 minute aim.
     - serious
     - Bank written as kit devices with m, static runs without drivers, every bench timed from
       its log.
     - CPU time of each bench in the README.
     - An explicit maximum step, trtol kept at 7 beside XSPICE (20 in the ramp) and KLU brought the ramp to about 27 minutes on a loaded machine, over the plan's 20. The static bench steps its codes in time at about 200 s a draw, since the DC sweep restarted most codes (design notes). The whole CI took 40.6 minutes on 8 cores (300 CPU minutes) in one clean-clone run and 58.1 minutes (about 430 CPU minutes) in a later one in which every bench ran 25 % to 70 % longer, above the 30 minute aim either way.
   * - R7
     - A dummy TST with gate, drain and source on vss still has an uncontacted middle node, so
       LVS extracts 138 devices that the schematic lacks.
     - serious
     - Every dummy's middle node is contacted to vss, and the schematic leaves dummies out.
     - signoff LVS of the drawn array.
     - The drawn array's LVS matches 1,275 devices and 21 ports, and the planted fault that leaves a dummy's middle node open is caught by LVS (thinstep_array, clean-clone CI of commit e3e31da).
   * - R8
     - A switch crossing at 60 % to 70 % of vdda turns both switches off at slow_cold and drops
       the tail below the 0.3 V that the TST needs.
     - minor
     - The drivers' cross-coupled output stage crosses high, so one switch is always on.
     - ``step`` at slow_cold (rows ``tail_msb`` and ``tail_lsb``, 0.3 V at least).
     - Lowest tail, extracted array: 0.442 V (MSB cell) and 0.438 V (1-unit cell) at slow_cold, 0.629 V and 0.626 V at typ, 0.816 V and 0.814 V at fast_hot (clean-clone CI of commit e3e31da).
   * - R9
     - The 56 dBc SFDR budget was a median; the worst of 20 draws falls below it in about 29 %
       of seed sets.
     - minor
     - Budget 54 dBc for the worst draw; the stretch row is not assured.
     - The model's ``sfdr`` row at three corners over 20 seeds.
     - Model SFDR, worst of 20 draws: 57.26, 55.22 and 58.91 dBc at typ, slow_cold and fast_hot, so the 54 dBc budget holds; the 56 dBc stretch is missed at slow_cold draw 20 alone, as this finding expected (clean-clone CI of commit e3e31da).
   * - S1
     - No row checks the 320 uA full scale. A bias bank of smaller units than the array's
       tracks its threshold poorly, and 20 mV at gm/ID near 8 /V moves full scale to about
       270 uA while every relative row still passes.
     - serious
     - The bank uses the array's own unit geometry, and the static bench sums the cell currents
       at every corner. The PMOS mirror's main devices were moved off the triode edge (24 kOhm
       cascode bias) and the bank has 129 units, which centres typ on 318.75 uA.
     - Own row ``full_scale``: 306 to 332 uA (318.75 uA within 4 %) from ``static``.
     - Full scale without mismatch 319.1 uA (typ), 306.9 uA (slow_cold) and 329.1 uA (fast_hot), met and gated in CI; before the fix 322.7, 309.5 and 334.0 uA. Over the 60 draws it runs from 263.7 to 353.0 uA with 31 draws outside the band, mostly from the bias mirror's input pair and the bench reference; ``full_scale_mismatch`` is in pending.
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
     - With the model in the linearity bench: 282.6 CPU minutes in the clean-clone CI of commit a9b3360 (R18). Before the model: 244.2 CPU minutes in the clean-clone CI of commit 252f8d1 (38 minutes of wall time on 8 cores), and 267.9 in that of commit 4cb3706 with the same circuits: under 300, above the 200-minute aim. Linearity 170.0 minutes (63 runs of 140 to 185 s; 163 to 170 s a run pinned to two cores), ramps 36.6 minutes; the README's CPU table has every bench. On 2 cores that is 122 to 134 minutes of wall time, over the 120-minute limit: the aim is missed, and this is the best figure reached.
   * - R20
     - Each ramp took about 35 minutes against its 45-minute time-out, and two extra processes
       on the host stopped all three with no output.
     - serious
     - Looser ramp tolerances and xtrtol 10 in the control block (design notes), time-outs at
       least twice the measured runs.
     - CPU table in the README; the ramp's run logs.
     - Ramps 679 to 759 s in the clean-clone CI of commit 252f8d1 (721 to 816 s in that of 4cb3706), with eight runs at once, so the 10-minute run is missed; the time-out of 40 minutes is 2.9 times the longest run, and all three ramps gave their figure (0.0021, 0.0027 and 0.0017 LSB). Attempts in the design notes.
   * - R11
     - Full scale spread from 263.7 to 353.0 uA over 60 draws, 31 outside 306 to 332 uA, mostly
       from the mirror's 1 um2 input devices and the bench reference.
     - serious
     - Full scale is stated against the reference (cell currents times 10 uA over the measured
       pin current). Three attempts at the bias mirror, with larger or held devices, are recorded in the design notes; none kept, since each met the band only by waking in 160 to 440 ns.
     - Own row ``full_scale_mismatch`` on ``linearity``, 20 draws at three corners.
     - Missed, in signoff/pending. Linearity, extracted array, clean-clone CI of commit e3e31da (the same in that of 252f8d1): 281.75 to 343.73, 266.07 to 337.85 and 294.50 to 349.66 uA at typ, slow_cold and fast_hot, 32 of 60 draws outside. Without mismatch full_scale reads 319.59, 310.04 and 327.76 uA (met, 4.0 uA to spare at slow_cold).
   * - R12
     - Wake-up depends on the reference's output capacitance: an 8/8 um reference gave 35 %
       overshoot, and one near 0 pF loses the charge that the nominal 0.2 pF dumps at release.
     - serious
     - The datasheet states a range of reference output capacitance; wake-up is run at both
       ends.
     - ``wakeup_no_cpin`` and ``wakeup_large_cpin`` (``make wakeup-cases``), own rows where they
       bite.
     - Extracted array, ``make wakeup-cases`` with the wake-up deck at reltol 1e-3: 80.2, 73.0 and 82.9 ns with 0 pF and 73.4, 86.8 and 80.3 ns with 0.5 pF (typ, slow_cold, fast_hot); 1 pF read 135.9 ns at slow_cold at reltol 1e-4, so the stated range is 0 to 0.5 pF. Own rows wakeup_no_cpin (fast_hot) and wakeup_large_cpin (slow_cold) in CI: 82.9 ns and 86.8 ns, met (clean-clone CI of commit e3e31da).
   * - R13
     - Wake-up was run after a 300 ns power-down only. A short one leaves charge on vbias for the
       boost to overfill, and a long one starts from nodes settled by leakage.
     - serious
     - The datasheet states the shortest power-down; wake-up is run after 20 ns and after 10 us.
     - ``wakeup_short`` and ``wakeup_long`` (``make wakeup-cases``).
     - Extracted array, ``make wakeup-cases`` with the wake-up deck at reltol 1e-3: 63.0, 60.3 and 65.9 ns after 20 ns and 55.4, 54.3 and 42.4 ns after 10 us (typ, slow_cold, fast_hot). Own row wakeup_short at fast_hot in CI: 65.9 ns, met (clean-clone CI of commit e3e31da).
   * - R14
     - The TST's benefit on vbias was not measured, and the unit carries 3.1 um2 of gate with MS
       in triode.
     - serious
     - A long-channel baseline at the same unit sigma, with the same bias block and the boost
       scaled to its charge, run at typical beside the TST.
     - ``make baseline``; README table.
     - Typ, schematics, ``make baseline`` with the wake-up deck at reltol 1e-3: the TST wakes in 50.26 ns against 43.64 ns (48.59 against 42.02 ns at reltol 1e-4), with 1190 against 1267 um2 of gate and 8.34 against 9.07 pF on vbias, 2.97 against 2.75 pC from 0 V, and 12.0 against 6.8 MOhm a unit. The TST does not wake faster; the design notes give the cause in figures, and the README has the table.
   * - R15
     - Power-down current was read 200 ns after entry, before leakage settled, and vddd was not
       reported.
     - minor
     - Read at 20 us with the change over the last microsecond and the vddd current printed.
     - ``powerdown`` at fast_hot.
     - 0.446 uA at fast_hot at 20 us, a change of 0.000 uA over the last microsecond, 0.134 uA from vddd (clean-clone CI of commit e3e31da); the flipped case reads the same. Met, and the 0.5 uA stretch too.
   * - R16
     - Unit sigma was gated at typ only, while slow_cold read 2.01 % against 2.2 %.
     - minor
     - Row ``unit_sigma`` at the three corners.
     - ``unit_mc`` in CI.
     - 1.56 to 1.62 %, 1.86 to 1.93 % and 1.35 to 1.40 % at typ, slow_cold and fast_hot, two seeds each (clean-clone CI of commit e3e31da); met.
   * - R17
     - A raised low level of the switch gates would sit near 70 % of vdda at slow_cold, fail
       every gate-level check, and part from the levels of the sweep's inverters.
     - minor
     - None needed: the drivers keep the high crossing with full-rail levels, as built.
     - The gate-level checks of every transient bench and of ``linearity``.
     - No change. The gate-level checks of the linearity, step, wakeup and ramp benches passed in CI at the three corners: no switch gate lay between 10 % and 90 % of vdda at any checked instant, nor at the model's cell patterns and driver step (clean-clone CI of commit e3e31da).
   * - R18
     - A linearity run that also holds a driver step and ``.noise`` for every draw can cost more
       than the sweep; 63 such runs exceed the CI budget.
     - serious
     - The block runs are sized to what the model needs: eight cell patterns in the sweep's
       session, one ``.noise`` sweep of 51 points, and a driver step of four codes that gives
       the settling lag and the binary glitch from the major transition. trtol 50 in the sweep,
       and reltol 1e-3 in the wake-up and supply decks (design notes).
     - CPU table in the README; linearity run logs.
     - 282.6 CPU minutes in the clean-clone CI of commit a9b3360, and 304.8 in that of commit 5cc1403 with a six-code driver step: under the 300-minute cap, far above the 200-minute aim, which is missed. A linearity run costs 173 to 209 s, of which the sweep 135 to 167 s, ``.noise`` 7 to 15 s and the driver step 26 to 33 s (README, CPU table).
   * - R19
     - One ngspice circuit cannot hold the latch drivers and the DC-type runs, and a second
       circuit loaded in the same session draws its mismatch again.
     - minor
     - The cell patterns share the sweep's session and draw; the ``.noise`` run and the driver
       step are separate sessions of the same command at the same corner.
     - The linearity bench's structure; ``model_agreement``; ``test_model_decks_compose``.
     - Model INL against the transistor INL of the same draw within 0.025 to 0.037 LSB over the 60 draws and 3 nominal runs (row limit 0.25 LSB), and model DNL within 0.011 LSB, so the patterns of the sweep's session carry the sweep's draw (clean-clone CI of commit a9b3360).
   * - R21
     - The full-scale step shows a glitch against the step's direction at each transition, and
       clock feedthrough with the code held; the glitch depends on which cells switch.
     - serious for the model
     - The model's error area of a code change carries a glitch term in the weight of the
       binary cells that switch, beside the settling of the step. The step bench prints the
       full-scale glitch (area and peak against the step) and the clock feedthrough, and the
       datasheet states them with the glitch of the major transition.
     - The model's driver step; the step bench at three corners; ``test_step_glitches_and_feedthrough``.
     - Step bench, extracted array: full-scale glitch 17.9 to 19.9 pV s against the step with a peak of 23 to 41 LSB, and clock feedthrough of 0.15 to 0.16 LSB, at the three corners. The model's driver step: glitch of the major transition 4.89, 3.69 and 3.84 pV s at typ, slow_cold and fast_hot pV s. The glitch terms moved the model's SFDR of a draw by 0.95 dB at most against its static transfer alone; worst SFDR 55.22 dBc at slow_cold draw 20 (clean-clone CI of commit a9b3360).
