Design review
=============

The plan was reviewed before design work by reviewers who had no part in it and were given only the
specification and the plan. A second reading of the plan added two cases (R1 and R2), and the review
after the first transistor cut added cases 19 to 34, and the review after the third landing added
cases 35 to 51. Case 52 is a fault found later in the main function, and case 53 one in the
sequencer's reset. The table keeps each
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
     - Laps are self-timed by the register output, and ``lap_req``, which holds the enable
       between laps, depends on the head count, which settles a band width before the tail leaves.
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
   * - 35
     - Cells dominated by their parasitics: timing MIMs of 8 to 14 fF beside starver drains of 3 to 10
       fF at about 4 uA, so a hold moves about 5 fC, 1.2 ns.
     - serious
     - Ramp cells of about 30 uA into a dominant MIM. The accumulator ramp cell runs 30 uA into 66 fF,
       and the skewed multiplicand cell 20 uA plus a 10 uA side path into about 40 fF.
     - ``acc_block`` and ``mult_block``, not yet rows (``accumulator_block_rows`` and
       ``multiplicand_block_rows`` in ``signoff/pending``)
   * - 36
     - A hold at the hand-over between two cells does not stop, and one stop in eight gave up to +941
       ps.
     - serious
     - Cells armed before their input, so a start only steers a running current, with the restoring
       stage gated by E.
     - ``acc_block``, 24 stops across one cell with the trip point and the next cell's start. Missed: 147 ps of spread at ``tt`` on the bench bias
       (second attempt; the first gave 661 to 813 ps at the three corners)
   * - 37
     - A fixed offset on every hold adds up over the holds between copies.
     - serious
     - The fixed part is budgeted at 20 ps and printed apart from the spread.
     - ``acc_block`` prints ``hold_fixed_ps`` (pending, +56 ps at ``tt``)
   * - 38
     - Polarity, ungated finish devices, restoring stages without gain at ``ss_cold`` and skewed
       cascode lines in the multiplicand line.
     - serious
     - Every edge of the skewed line is an nfet discharge of a precharged ramp, restored by a latch
       that trips near one threshold, with the pull-ups and foot gated by E from one driver.
     - ``mult_block`` at every corner (pending, the 2 ns band is lost at ``ss_cold``)
   * - 39
     - Stops between laps add 35 to 300 ps a lap.
     - serious
     - The skewed register holds the band once and laps back to back with E held by ``laps_remain``.
       The sequencer's output for it comes with the line's move into the macro.
     - ``mult_block`` (laps after the first within 1.5 ps at ``tt``), ``sequencer_bench`` when the
       sequencer changes
   * - 40
     - A band narrower than two cell delays shrinks.
     - serious
     - Cells of 0.42 ns at ``tt`` and 0.55 ns at ``ss_cold``, and a 4 um precharge stack that refills
       a tail ramp in time.
     - ``mult_block`` 2 ns band (pending, lost at ``ss_cold`` after its hold)
   * - 41
     - Dump current in a held sum costs 54 uW.
     - serious
     - The accumulator cell's dumps flow only from the start of the cell before until the cell has
       switched, and a ``park`` input cuts them across a long hold.
     - ``acc_hold`` write after a 10 us parked hold (pending), ``mac_power`` with idle stretches
       (``mac_power_idle_before``)
   * - 42
     - Droop through short-channel devices on a ramp.
     - serious
     - Every device off on a ramp during a hold is long or stacked (stacked w=6 l=0.5 flush pull-ups,
       l=1 enable switches).
     - ``acc_hold`` droop (pending, dominated by the bias drift), ``hold_droop`` on the first-cut
       register
   * - 43
     - Bias kick-back along a line.
     - serious
     - 5 pF on every line of the multiplicand and accumulator legs of the cascode tree. The accumulator cells keep the bias charge of a write, a
       read and a flush near zero, but a park still throws ``vbn`` by about 4.7 mV.
     - ``acc_block`` (pending), and a kick deck of the tree at ``tt`` (3.6 mV peak for 16 starver
       steps, not committed)
   * - 44
     - X and Y still on separate legs.
     - serious
     - The cascode tree has one leg for both accumulators.
     - ``mismatch`` once the tree is in the macro (``rebuilt_cells_in_macro``)
   * - 45
     - CI cannot land on a 2-core machine.
     - serious
     - The conditioner fault now aims at a row on the conditioner's own bench instead of a whole op.
       The op's cost waits for cells that converge at reltol 1e-3 with ``xtrtol`` 7.
     - CPU figures in the README, ``op_cpu_budget`` in ``signoff/pending``
   * - 46
     - Cell delay spread at ``ss_cold`` beyond its budget.
     - minor
     - Budget of -20 to +35 %.
     - ``ring_period`` row at every corner (7.55 to 8.50 ns), ``acc_block`` full scale (-4.6 to +11.4
       % of ``tt``)
   * - 47
     - Arming and dumps break the power limit.
     - serious
     - Arming inside a line from the cell before, the first cell's ``arm`` from the sequencer one step
       ahead, and the dump energy budgeted.
     - ``mac_power`` with an idle stretch before and after the op (``mac_power_idle_before``)
   * - 48
     - Switching the starver gates is a wake in every op.
     - serious
     - Starver gates and bias lines are never switched in the new cells and ring. A long hold parks
       the dumps instead.
     - ``acc_hold`` write 30 ns after a 10 us parked hold (pending)
   * - 49
     - The error sums left out terms.
     - serious
     - Every term counted as often as the copies carry it. The skewed register writes ``t1`` through
       the lap's data select and first cell.
     - ``single_mac`` at 2 ns, ``mult_block`` first pass (pending, +47 to +103 ps)
   * - 50
     - The chosen cell delay loses the 2 ns band at ``ss_cold``.
     - serious
     - Multiplicand cell of at most 0.6 ns at the slowest corner (0.55 ns).
     - ``mult_block`` 2 ns band at every corner (pending), ``two_mac`` pair 1
   * - 51
     - Device and CPU budgets below what the rules imply.
     - serious
     - Devices counted from the netlists: 37 MOS an accumulator cell and 33 a multiplicand cell.
     - Device count and CPU in the README, ``op_cpu_budget``
   * - 52
     - With the kit cells' layout capacitance, 8 ns by code 4 at ``tt`` misses 5 % (5.56 %).
     - serious
     - ``t1`` enters a running line through the lap's data select, laps run back to back, 28 cells.
     - ``function_typical`` with the kit cells extracted, ``make mac-buffered``
   * - 53
     - With ``rst_n`` low from time zero, the reject flops never reset, so ``busy`` is unknown after
       reset in Icarus.
     - serious
     - Not made yet: hold the reject flops reset while ``rst_n`` is low.
     - ``logic_reset`` (pending)
   * - 54
     - At ``ff_hot`` the 12.38 ns lap is under the 14 ns budget; no 12 ns band fits.
     - serious
     - Not made yet: a lap of at least 14 ns at ``ff_hot``.
     - ``two_mac`` pair 2, ``function_corners`` at ``ff_hot`` (pending)
