Crossing runs
=============

The signoff corners pair slow transistors with the low supply and the cold end, and fast ones with
the high supply and the hot end. A cell delay of C x VDD / (2 I) can be longer or shorter at the
crossings of those ranges, and the kit's resistors and capacitors have corners of their own. We ran
each block's shortest bench once at these crossings, outside CI, on the schematic of the present
cells.

The runs at ``tt``, ``ss_cold``, ``ff_hot`` and the two supply crossings were made with
``signoff sim signoff/sahmac.toml ring_block conditioner_block mult_block acc_block`` (``--corner``
and ``--at vdd=``). For the two passive crossings we copied the decks of those runs and changed
only the kit's resistor and capacitor corner (``parameters_res_*``, ``parameters_cap_*`` and the
``rescap`` files) and the supply. Every bench runs at the options of ``signoff/sahmac.toml``
(reltol 1e-4), except ``acc_block``, which keeps its own 1e-5.

Results
-------

.. list-table::
   :header-rows: 1

   * - Run
     - Ring first edge / period (ns)
     - Conditioner distortion / delay (ps)
     - Multiplicand full scale (ns)
     - 8 ns copies, laps 1 to 4 (ns)
     - Accumulator full scale (ns)
     - Accumulator worst write error (ps)
   * - ``tt``: 1.8 V, 25 C
     - 0.457 / 5.81
     - 0.5 / 96
     - 19.63
     - 7.82, 7.62, 7.71, 7.71
     - 144.5
     - 1,204
   * - ``ss_cold``: 1.62 V, -20 C, R and C high
     - 0.781 / 10.79
     - 1.0 / 134
     - 50.59
     - not measured
     - 198.3
     - 1,137
   * - ``ff_hot``: 1.98 V, 85 C, R and C low
     - 0.398 / 3.56
     - -1.9 / 73
     - 11.71
     - 7.58, 7.61, 7.67, 7.74
     - 132.7
     - 1,469
   * - ss, 1.98 V, -20 C, R and C high
     - 0.556 / 8.74
     - 0.6 / 99
     - 26.67
     - 8.64, 8.42, 8.43, 8.43
     - 179.7
     - 1,278
   * - ff, 1.62 V, 85 C, R and C low
     - 0.347 / 3.88
     - -1.2 / 93
     - 14.79
     - 7.88, 7.89, 7.89, 7.89
     - 111.6
     - 1,625
   * - ff, 1.98 V, 85 C, R and C high
     - 0.698 / 7.98
     - -1.9 / 73
     - 24.25
     - 7.94, 7.55, 7.84, 7.64
     - 188.6
     - 927
   * - ss, 1.62 V, -20 C, R and C low
     - 0.588 / 7.36
     - 1.0 / 134
     - 27.60
     - 8.82, 8.33, 7.96, 7.90
     - 140.9
     - 1,095

At ``ss_cold`` the multiplicand line's full scale of 50.6 ns outruns the 35 ns that ``mult_block``
allows for each lap, so its copies were not measured. The accumulator's worst write error is the
largest of its three cases (2 ns, 8 ns, and 4 ns then 2 ns after a hold).

What they show
--------------

Only the edge conditioner stays inside its budget everywhere (10 ps of pulse-width distortion).
The ring period spans 3.56 to 10.79 ns against 5.81 ns at ``tt``, the multiplicand full scale 11.7
to 50.6 ns against 19.6 ns, and the accumulator full scale 112 to 198 ns against 144 ns, all far
outside the budget of -20 to +23 % of typical. The accumulator's write error stays near a
nanosecond at every point, which is the stop-position fault of the present cell.

The supply crossings are not the extremes for these cells. Their delay falls as the supply rises,
because the starved current grows faster than the swing, so ``ff_hot`` at 1.98 V is faster than ff
at 1.62 V. The extremes are ``ss_cold`` and ``ff_hot`` themselves, where the passive corner adds to
the transistors', apart from the accumulator's shortest full scale at ff and 1.62 V. The passives
move the delay more than the supply does. With fast transistors and high R and C the ring period is
7.98 ns against 3.56 ns at ``ff_hot``, and the multiplicand full scale 24.3 ns against 11.7 ns, with
the same bias voltages in both runs (0.562 V on ``vbn_ring`` and 1.063 V on ``vbp_ring``). The cells use
small MIM capacitors, and the kit gives the MIM a width offset that moves by 0.095 um at its
corners. An AC run of single capacitors at 1 MHz gave these values:

.. list-table::
   :header-rows: 1

   * - MIM size (um)
     - C low (fF)
     - C nominal (fF)
     - C high (fF)
     - Spread
   * - 1 x 1 (ring stage)
     - 1.98
     - 2.65
     - 3.46
     - -25 to +31 %
   * - 2 x 2 (multiplicand cell)
     - 7.52
     - 9.25
     - 11.24
     - -19 to +22 %
   * - 2.5 x 2.5 (accumulator cell)
     - 11.62
     - 14.05
     - 16.80
     - -17 to +20 %
   * - 22 x 22
     - 866
     - 981
     - 1,103
     - -12 to +12 %

The multiplicand delay moves by more than its capacitance because the present cell's delay is
what is left after a charge-sharing jump, which amplifies a change of C. The ring period also moves
by more than its capacitor (2.2 times against 1.75 times), which we have not explained yet. The
rebuilt cells need timing
capacitors large enough that the width offset stops mattering (the budget assumes the 11 % of a
large MIM), and a delay set by the ramp itself. These runs are to be repeated on the rebuilt cells,
and ``crossing_runs`` stays in ``signoff/pending`` until then.
