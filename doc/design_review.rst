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
     - Not built yet: the array is not drawn (``array-layout`` in pending).
   * - R8
     - A switch crossing at 60 % to 70 % of vdda turns both switches off at slow_cold and drops
       the tail below the 0.3 V that the TST needs.
     - minor
     - The drivers' cross-coupled output stage crosses high, so one switch is always on.
     - ``step`` at slow_cold (rows ``tail_msb`` and ``tail_lsb``, 0.3 V at least).
     - Lowest tail 0.446 V (MSB cell) and 0.446 V (1-unit cell) at slow_cold, 0.635 V and 0.638 V at typ, 0.821 V and 0.831 V at fast_hot.
   * - R9
     - The 56 dBc SFDR budget was a median; the worst of 20 draws falls below it in about 29 %
       of seed sets.
     - minor
     - Budget 54 dBc for the worst draw; the stretch row is not assured.
     - The model's ``sfdr`` row at three corners over 20 seeds.
     - Not built yet: the model (``model`` in pending).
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
