Solver convergence
==================

A time register stores an edge that stopped part-way through a cell, so every timing figure of the
macro depends on how accurately ngspice places that edge. We set the solver options of every bench
from one study of the longest common case, ``mac_one`` at 8 ns by code 4, ``tt``, on the schematic.
A setting counts as converged when halving both the relative tolerance and the maximum step moves
``out`` by less than 10 ps.

The sweep below was made on an earlier form of the bench, in which the ring calibration, the plan
and the op ran in one transient with a second reset flush before the op. It reran one ``mac_one``
deck at each setting (``python3 -m sahmac.convergence`` on a ``signoff sim`` run folder). All eight
settings ran at once on eight cores, one thread each, so the CPU times include that sharing.
``set xtrtol`` replaces the trtol of 1 that ngspice forces on the whole circuit when it holds
XSPICE devices.

.. list-table::
   :header-rows: 1

   * - reltol
     - Maximum step
     - xtrtol
     - ``out`` (ns)
     - Accepted time points
     - CPU (s)
   * - 1e-3
     - 5 ns
     - 1
     - 29.101
     - 4,179
     - 357
   * - 2e-4
     - 5 ns
     - 2
     - 29.803
     - 6,773
     - 516
   * - 2e-4
     - 5 ns
     - 1
     - 30.445
     - 8,410
     - 602
   * - 1e-4
     - 5 ns
     - 2
     - 30.635
     - 8,568
     - 615
   * - 1e-4
     - 5 ns
     - 1
     - 30.650
     - 10,906
     - 719
   * - 1e-4
     - 2.5 ns
     - 1
     - 30.645
     - 10,890
     - 714
   * - 5e-5
     - 2.5 ns
     - 1
     - 30.651
     - 13,863
     - 833
   * - 2.5e-5
     - 1.25 ns
     - 1
     - 30.654
     - 17,843
     - 1,025

At the default tolerance ``out`` is 1.55 ns short, about 5 % of the product, which is the size of the
single-MAC limit itself. At reltol 2e-4 it is still 205 ps short. At 1e-4 halving the tolerance and
the step moved it by 1.3 ps, and a further halving by another 3 ps, so 1e-4 is converged. The step
does not matter once the tolerance is tight (5 ps between 5 ns and 2.5 ns). Loosening trtol saves a
fifth of the time points but moves ``out`` by 15 ps, and a tighter ``chgtol`` (1e-16 at reltol 1e-3,
30.603 ns) cost more points than reltol 1e-4 and was still 47 ps short, so neither is used.

Every bench therefore runs at reltol 1e-4, set once in ``[spice]`` of ``signoff/sahmac.toml``. The
blocks' accumulator benches (``acc_block``, ``hold_droop``) keep their own 1e-5.

The bench now runs the calibration as a first short transient at the default tolerance and the op
as a second transient from the start at the header's tolerance. The op's own ring check covers the
calibration, which only has to place T2 within 10 % of a period. The halving check was repeated on
that form, on the deck of a ``signoff sim`` run of ``mac_one`` at 8 ns by code 4, ``tt``, with two
settings run at once beside a CI run:

.. list-table::
   :header-rows: 1

   * - reltol of the op
     - Maximum step
     - ``out`` (ns)
     - CPU (s)
   * - 1e-3
     - 5 ns
     - 29.126
     - 392
   * - 1e-4
     - 5 ns
     - 30.638
     - not recorded (the ``signoff sim`` run itself)
   * - 5e-5
     - 2.5 ns
     - 30.641
     - 891

Halving the tolerance and the step moved ``out`` by 3 ps, so the setting holds for the bench as it
runs in CI.

We also looked for a cheaper setting of the same accuracy, on the same deck with one device-load
thread (``num_threads=1``), each run alone or two at a time:

.. list-table::
   :header-rows: 1

   * - Setting of the op
     - Accepted time points
     - ``out`` (ns)
     - CPU (s)
   * - reltol 1e-4, trtol 1
     - 10,598
     - 30.639
     - 725
   * - reltol 1e-4, ``set xtrtol=7``
     - 4,789
     - 29.211
     - 437
   * - reltol 3e-5, ``set xtrtol=7``
     - 7,875
     - 30.628
     - 612
   * - reltol 1e-4, ``.option bypass=1``
     - 6,970
     - no ``out`` pulse
     - 423

The default trtol of 7 puts ``out`` 1.4 ns short at reltol 1e-4. Tightening reltol to win it back
leaves it 11 ps short and saves only a sixth of the time, and device bypass breaks the op. The
converged setting therefore stays as it is. The same deck run with ngspice's default of one
device-load thread a core made exactly the same iterations and gave the same ``out``, at 972
CPU-seconds.

Where the sensitivity comes from
--------------------------------

To find what the figure is sensitive to, we reran the same ``mac_one`` deck (8 ns by code 4,
``tt``, schematic) by hand with more nodes saved: the multiplicand register's output ``m_out`` (one pulse a
lap), X's read pulse, and the restored output of every multiplicand cell. The settings apply to
the op's transient. These runs were made four to six at a time on eight cores, so their CPU times
include that sharing, and each CPU time covers the whole ngspice run with its setup and
calibration.

.. list-table::
   :header-rows: 1

   * - Setting of the op
     - Accepted time points
     - ``m_out``, laps 1 to 4 (ns)
     - X read (ns)
     - ``out`` (ns)
     - CPU (s)
   * - reltol 1e-4, trtol 1
     - 9,800
     - 7.091, 7.121, 7.139, 7.148
     - 113.281
     - 30.642
     - 659
   * - reltol 1e-3, trtol 1
     - 3,670
     - 6.598, 6.610, 6.650, 6.699
     - 115.123
     - 29.126
     - 352
   * - reltol 1e-4, ``set xtrtol=7``
     - 4,514
     - 6.659, 6.665, 6.686, 6.673
     - 114.881
     - 29.159
     - 415
   * - reltol 1e-3, ``set xtrtol=7``
     - 1,255
     - 7.325, 6.924, 6.897, 6.917
     - 116.037
     - 31.404
     - 209
   * - reltol 1e-4, gear
     - 13,618
     - 7.052, 7.089, 7.108, 7.118
     - 113.513
     - 30.588
     - 800
   * - reltol 1e-3, gear
     - 5,630
     - 6.651, 6.727, 6.786, 6.870
     - 114.666
     - 29.735
     - 461

Almost all of the spread of ``out`` is already in the multiplicand band. An 8 ns T1 leaves the line
as a 7.1 ns band at the converged setting and as a 6.6 to 6.7 ns band at the looser ones, and X's
read moves by the difference of four bands. Gear integration does not help: at reltol 1e-4 it lands
54 ps from the trapezoidal answer with 40 % more time points, and at 1e-3 it is 0.9 ns short.

The cell outputs show where the band changes. After the write the head stands at the boundary of
cells 10 and 11. At every stop between laps the band loses about 0.37 ns at the cell that holds the
head, and it regains about the same at the line's entrance, so a lap adds only 10 to 30 ps. The
write loses about 0.9 ns once. The two tolerances differ by 0.45 to 0.5 ns in every cell from the
first lap on, and the difference does not grow over the laps. It arises at the write and the first
resume: at reltol 1e-3 the output of cell 10 had switched before the 100 ns hold and at 1e-4 it had
not. We read this as a steep dependence on the stop position rather than an integration error. A
head held at a cell boundary leaves its first inverter's output between the rails (in
``mult_block`` it drifted from 0.79 to 0.58 V during a 3 ns hold), which half opens the next cell's
switch and drain reset devices, and the node between each enable device and its switch is kicked
0.38 V below ground by the enable edge. What the resume does then depends steeply on where the head
stopped, and the solver only picks a different point on that curve.

The block benches, run by hand at ``tt`` on the header that ``signoff sim`` writes and with the
deck's own tolerance replaced, show the same. ``acc_block``'s two-write case moves by 0.8 ns between
reltol 1e-3 and 1e-4 and ``mult_block``'s fourth copy by 0.65 ns, while 1e-4 and 1e-5 agree within
16 ps in both.

The clock is the other large cost. With trtol 1, every edge of the 50 MHz host clock takes about 25
accepted time points even while the macro is idle (about 130 in each idle 50 ns), which is a third
of an op's time points. At ``set xtrtol=7`` the same idle 50 ns takes 10 points. At reltol 1e-3 and
``set xtrtol=7`` the whole run, with its setup and calibration, took 209 CPU-seconds, close to the
budget of 3 CPU-minutes an op. A circuit whose figures do not depend on where an edge stops should
therefore also converge at those settings, and that is what the rebuilt cells are held to: their
block figures must agree within 10 ps at reltol 1e-3 and 1e-4.

The study is rerun with ``make convergence``, which writes its runs to ``build/convergence``.

Multiplicand written as data
----------------------------

After the multiplicand register was changed to take ``t1`` as data into a running line, with the
kit cells taken from their layout extraction, the halving check was repeated on the deck of a
``signoff sim`` run of ``mac_one`` at 8 ns by code 4, ``tt`` (schematic analog blocks). The runs
were made with ``python3 -m sahmac.convergence``, two or three at a time beside other runs:

.. list-table::
   :header-rows: 1

   * - reltol of the op
     - Maximum step
     - ``out`` (ns)
     - CPU (s)
   * - 1e-4
     - 5 ns
     - 32.558
     - 349
   * - 1e-4
     - 2.5 ns
     - 32.524
     - 336
   * - 5e-5
     - 5 ns
     - 32.606
     - 394
   * - 5e-5
     - 2.5 ns
     - 32.603
     - 403
   * - 2.5e-5
     - 1.25 ns
     - 32.696
     - 480

Halving the tolerance and the step moves ``out`` by 45 ps, and halving them again by 92 ps, so
this figure is not converged to 10 ps. The tolerance decides, not the step. Between 1e-4 and
2.5e-5 the error moves from +1.74 % to +2.17 %, so the ``function_typical`` verdict holds with
about 0.9 ns to spare, but the figure at the benches' setting is about 0.14 ns short. The cause is
the one found above: the head of the 8 ns band is held close to a cell's output edge, where the
resume depends steeply on the stop position.

Edge conditioner
----------------

The ``conditioner_distortion`` row reads ``conditioner_block``, which runs at the header's reltol
1e-4 with a 5 ps maximum step. On the deck of a ``signoff sim`` run at ``ff_hot`` (schematic), the
corner with the largest figure, reltol 5e-5 with a 2.5 ps step moved the distortion from -1.895 ps
to -1.945 ps, so the row's setting is converged.

Cascoded ring
-------------

The ``ring_period`` row reads ``ring_cascode_block`` at the header's reltol 1e-4 with a 20 ps
maximum step. On the decks of ``signoff sim`` runs (schematic), reltol 5e-5 with a 10 ps step moved
the period by 2.5, 4.8 and 4.1 ps and the first edge by 2.1, 0.5 and 0.2 ps at ``tt``, ``ss_cold``
and ``ff_hot``, so the row's setting is converged.
