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

The study is rerun with ``make convergence``, which writes its runs to ``build/convergence``.
