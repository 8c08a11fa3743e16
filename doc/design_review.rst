Design review
=============

The plan was reviewed before design work by reviewers who had no part in it and were given only the
specification and the plan. A second reading of the plan added two cases (R1 and R2). The table keeps each
failing case, its severity, the fix, and the test or run that covers it in this project today. "Not built
yet" names the part that will bring the test. Rows, benches and configurations are those of
``signoff/sahmac.toml``.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 1
     - A stored sum drifts while held. At ``ff_hot`` one off nfet leaks about 0.1 nA against a 2 uA
       cell, so a sum held 10 us moves about 0.5 ns.
     - serious
     - Accumulator cells hold through two stacked long-channel devices on each side. The model will
       carry droop.
     - ``hold_droop`` row at every corner, ``two_mac`` at ``ff_hot``
   * - 2
     - The lap request outlasts the lap, so 8 ns by code 1 gives a second copy.
     - serious
     - Edge-set trigger flop cleared by the head. Laps are self-timed by the register output, and
       ``lap_req`` depends on the head count, which settles a band width before the tail leaves.
     - ``two_mac`` pair 2 at every corner. ``logic_bench`` not built yet (sequencer bench).
   * - 3
     - ``busy`` rejects the second pulse of an op, and a second ``t1`` in the synchronizer window is
       written with no flag.
     - serious
     - One asynchronous accept flag per input, closed by the pulse's own falling edge. The op starts
       when both are in.
     - ``modes`` row, cases 6 (repeated ``t1``) and 7 (``t2`` 500 ns after ``t1``)
   * - 4
     - A 2 ns band dies in the slow accumulator cells.
     - serious
     - Accumulators are single-edge registers in a complement cascade. The multiplicand line carries
       the band.
     - ``single_mac`` at 2 ns (schematic until the line is drawn)
   * - 5
     - A flush emits the stored band into the sum (code 0 with 12 ns, or ``clear``).
     - serious
     - Gate table. X's write gate closes before the multiplicand flush, and ``out`` is open only while
       Y is read back.
     - ``modes`` row, cases 1 (``clear``) and 2 (code 0)
   * - 6
     - The sequencer breaks the power limit.
     - serious
     - Self-timed laps and flushes, asynchronous flags, gated clock, 2 uA bias tree.
     - ``power`` row, pending until the sequencer's netlist runs at transistor level
   * - 7
     - ``t2`` near a bin edge splits a binary count, and a long ``t2`` wraps the counter.
     - serious
     - Gray-code count that holds at 5, clipped to 4 with ``overflow``.
     - ``modes`` row, cases 3 (code above 4) and 4 (bin edge). ``logic_bench`` not built yet.
   * - 8
     - Wake-up and flush do not fit inside ``busy``.
     - serious
     - Wake-up boost in the bias tree. ``busy`` stays high through the wake time and the flushes.
     - ``wake`` row, ``modes`` row case 8
   * - 9
     - Mismatch grows with the laps, about 16 % sigma with small starving devices.
     - serious
     - Starving devices sized from the kit's matching constants.
     - ``mismatch`` row, 12 samples
   * - 10
     - The CPU budget does not close.
     - serious
     - Runs end when the op is done, the ring is calibrated by a short run, idle stretches use a
       large TMAX.
     - CPU time of each bench in the README
   * - 11
     - The drawn line gets no DRC or LVS.
     - serious
     - A configuration of kind ``analog`` for the line.
     - Not built yet (layout of ``multiplicand_line``)
   * - 12
     - Delay extremes lie at the crossings of process, supply and temperature.
     - minor
     - Full scales, flush counts and watchdogs are budgeted at both crossings.
     - ``crossing_gap`` row at ff, 1.62 V, 85 C. Other crossing runs not made yet.
   * - 13
     - Data and enable race at the end of a lap.
     - minor
     - D is taken after the enable driver, so the tail forms at a fixed depth.
     - ``mult_block`` bench. The line's own row comes with its layout.
   * - 14
     - The error formula disagreed with its numbers.
     - minor
     - Corrected in the plan.
     - None needed
   * - 15
     - The model was compared only mid-range.
     - minor
     - The model is compared on pairs 1 and 2.
     - ``model_agreement``, not built yet (model)
   * - 16
     - Standby had no budget.
     - minor
     - 100 nA analog and 100 nA sequencer.
     - ``standby`` (stretch), analog part only until the sequencer runs at transistor level
   * - 17
     - The accumulator write budget was not credible.
     - minor
     - 20 ps per copy, taken from a block run.
     - ``acc_block`` bench
   * - 18
     - The device count was low.
     - minor
     - Budget of 800 devices.
     - Device count in the README
   * - R1
     - A 2 ns band held 2 us at ``ff_hot`` while it waits for ``t2`` leaks away, since only the
       accumulator cells had stacked hold devices.
     - serious
     - Multiplicand cells hold through a long-channel gate device in series with the switch on
       each side. The sequencer's window was widened to 106 clocks so that a ``t2`` rising 2 us
       after ``t1`` falls is still accepted.
     - ``long_wait`` row (2 ns by code 1, ``t2`` 2 us after ``t1`` falls, ``ff_hot``)
   * - R2
     - At the shortest full scale, the gap of zeros behind a 12 ns band is too narrow to survive a
       lap.
     - serious
     - Full scale F is set so that F less 12 ns, plus the loop delay, exceeds the narrowest surviving
       gap at every crossing.
     - ``crossing_gap`` row (12 ns by code 4 at ff, 1.62 V, 85 C)
