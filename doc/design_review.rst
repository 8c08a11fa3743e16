Design review
=============

The plan was reviewed before design work by reviewers who had no part in it and were given only the
specification and the plan. A second reading of the plan added two cases (R1 and R2), and the review
after the first transistor cut added cases 19 to 34. The table keeps each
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
     - ``two_mac`` pair 2 at every corner. ``sequencer_bench`` (project row) checks the lap
       requests and copy widths of every op. ``logic_bench`` not built yet (model).
   * - 3
     - ``busy`` rejects the second pulse of an op, and a second ``t1`` in the synchronizer window is
       written with no flag.
     - serious
     - One asynchronous accept flag per input, closed by the pulse's own falling edge. The op starts
       when both are in. ``busy`` stays high, and the inputs closed, for the clock in which the
       flags are cleared after an op, so the next op's pulses never meet the clear.
     - ``modes`` row, cases 6 (repeated ``t1``) and 7 (``t2`` 500 ns after ``t1``), the second op
       of ``mac_pair``. ``sequencer_bench`` cases 2 (back-to-back ops) and 4 (repeats before
       ``t2``, during the laps and in the op's last clock)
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
     - ``modes`` row, cases 1 (``clear``) and 2 (code 0). ``sequencer_bench`` cases 5 (code 0)
       and 7 (``clear``)
   * - 6
     - The sequencer breaks the power limit.
     - serious
     - Self-timed laps and flushes, asynchronous flags, gated clock, 2 uA bias tree.
     - ``power`` row, pending until the sequencer's netlist runs at transistor level
   * - 7
     - ``t2`` near a bin edge splits a binary count, and a long ``t2`` wraps the counter.
     - serious
     - Gray-code count that holds at 5, clipped to 4 with ``overflow``.
     - ``modes`` row, cases 3 (code above 4) and 4 (bin edge). ``sequencer_bench`` case 6 (code
       above 4). ``logic_bench`` not built yet (model).
   * - 8
     - Wake-up and flush do not fit inside ``busy``.
     - serious
     - Wake-up boost in the bias tree. ``busy`` stays high through the wake time and the flushes.
     - ``wake`` row, ``modes`` row case 8, ``sequencer_bench`` case 8 (power-down and wake)
   * - 9
     - Mismatch grows with the laps, about 16 % sigma with small starving devices.
     - serious
     - Starving devices sized from the kit's matching constants.
     - ``mismatch`` row, 12 samples
   * - 10
     - The CPU budget does not close.
     - serious
     - Runs end when the op is done, the ring is calibrated in the op's own run, idle stretches use
       a large TMAX, and every ngspice run loads its devices on one thread.
     - CPU time of each bench in the README. Still open: the benches take about 630 CPU-minutes
       against 180, since the setup, the clock edges and the laps alone exceed 3 minutes an op. At
       reltol 1e-3 and ``set xtrtol=7`` an op takes 209 CPU-seconds, so the rebuilt cells are held
       to figures that agree at those settings (``doc/convergence.rst``).
   * - 11
     - The drawn line gets no DRC or LVS.
     - serious
     - A configuration of kind ``analog`` for the line.
     - Not built yet (layout of ``multiplicand_line``)
   * - 12
     - Delay extremes lie at the crossings of process, supply and temperature.
     - minor
     - Full scales, flush counts and watchdogs are budgeted at both crossings.
     - ``crossing_gap`` row at ff, 1.62 V, 85 C, and one run of each block bench at both supply
       crossings and both passive crossings on the present cells (``doc/crossing_runs.rst``). For
       these cells the signoff corners give the extremes, because the passive corner moves the
       delay more than the supply does.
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
   * - 19
     - The multiplicand line is not skewed, and 2 ns bands are lost even in the plain line.
     - serious
     - Skewed cells whose input span is at most 1 ns at the slowest crossing.
     - Not built yet (skewed cells, ``mult_block`` at every corner and crossing, ``single_mac`` at 2
       ns). A ramp-node skewed line lost the 2 ns band, see "Ramp-node skewed multiplicand cell"
       in ``doc/failures.rst``.
   * - 20
     - Accumulator write error of 0 to 1.2 ns, because the held edge leaves the next cell's input
       devices half on (+6.1 % at 12 ns by code 1).
     - serious
     - One ramp node per cell, restored to the rails before it drives anything, with the hold switches
       below the starver's cascode.
     - Not built yet (rebuilt cell, ``acc_block`` write-error row at every corner). A first attempt
       stored more than the current cell, and a steered cell whose starver drain stays still in a
       hold came within 45 ps in mid-cell but was off by up to 440 ps near the handover between
       cells, see "Ramp-node accumulator cell, first attempt" and "Steered accumulator cell" in
       ``doc/failures.rst``.
   * - 21
     - Cell delays spread fivefold over the corners from one fixed reference.
     - serious
     - Unit starving devices of one length under wide-swing cascodes, and the delay set by the timing
       capacitor's ramp.
     - Not built yet (full-scale and ring-period rows at every corner, crossing runs)
   * - 22
     - The ring is calibrated on another netlist, so a mismatch sample counted code 3 for code 4.
     - serious
     - Every macro bench calibrates the ring in a first short transient of its own ngspice session,
       on the same netlist and sample, and places its pulses from it before the ops' transient. The
       op fails when its own ring edges give another code or put T2 more than 10 % of P off the bin
       centre.
     - ``mac_one`` and ``mac_pair`` at every corner and sample, ``tests/test_calibration.py``
   * - 23
     - The bias legs do not settle within 2 us after ``pd`` falls.
     - serious
     - Cascoded starvers, so the legs need no large decoupling capacitor.
     - ``wake`` row at every corner (pending)
   * - 24
     - Hold droop of 316 to 508 ps in 10 us against 15 ps.
     - serious
     - Separate the cell leakage from the bias recovery after a write and fix each.
     - ``hold_droop`` row at every corner (pending)
   * - 25
     - Timing figures depend on the solver by more than a nanosecond.
     - serious
     - Every bench runs at reltol 1e-4, where halving the tolerance and the step moves ``out`` by 3
       ps.
     - Convergence study of ``mac_one`` in ``doc/convergence.rst`` (``make convergence``), with the
       hand runs that place the spread in the multiplicand band at the write. A drift row on a short
       bench is not built yet.
   * - 26
     - The bias core's 1 by 1 um devices run in weak inversion, and one sample moved the ring period
       from 5.86 to 7.33 ns.
     - serious
     - Mirror devices sized from the kit's matching constants.
     - ``mismatch`` row (pending)
   * - 27
     - The error budget left out F_Y - F_X.
     - serious
     - F_Y - F_X is carried in every error line, with identical loads on X and Y.
     - Not built yet (block run of both full scales at every corner), ``single_mac`` at 2 ns
   * - 28
     - X and Y on separate bias legs put F_Y - F_X near 2 ns sigma.
     - serious
     - X and Y share one leg.
     - Not built yet (the bias tree still has separate X and Y legs), ``mismatch``
   * - 29
     - At the fast crossing a 17 ns line holds only 13.6 ns.
     - serious
     - Spread budget of -20 to +23 %, full scale of at least 17.5 ns at ``tt``.
     - Not built yet (crossing runs, block rows)
   * - 30
     - Charge sharing in the switch stack depends on the stop position, and a four-pfet stack may stall
       at ss, 1.62 V, -20 C.
     - serious
     - Hold switches below the cascode. Headroom shown at that crossing.
     - Not built yet (``acc_block`` write-error row, crossing run)
   * - 31
     - Restoring inverters of minimum size give a threshold sigma near 13 mV.
     - serious
     - Restoring input devices sized for a threshold sigma near 3 mV.
     - ``mismatch`` row (pending)
   * - 32
     - Device and CPU budgets below what was measured.
     - minor
     - 1,500 devices. The calibration and the op of a bench share one ngspice session and one netlist
       setup.
     - CPU figures in the README
   * - 33
     - A slow wake residual moves F_Y - F_X by some 60 ps between the two reads.
     - minor
     - The wake figure is each leg's current within 0.1 % of its final value.
     - ``wake`` row (pending)
   * - 34
     - A full Y on an empty sum gives a runt on ``out``.
     - minor
     - Y's read is gated by the level of its full flag.
     - ``modes`` row case 9 (``clear`` with code 0 on an empty sum, no ``out`` pulse)
