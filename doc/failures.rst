Design failures
===============

Each entry is a failure met while the first cut was built, with its cause and the fix. Runs are
``signoff sim`` runs of the named bench at the named corner, on the schematic.

Gated ring sizes left as bench parameters
-----------------------------------------

The first ring netlist took its starving width and load from ``.param`` lines that only its block
bench defined, so every deck of the whole macro failed to parse. The sizes are now fixed in
``spice/gated_ring.spice`` (starving nfet w=8 l=1, load MIM 1 um by 1 um), which gives a 5.8 ns
period at ``tt`` in ``ring_block``. The plan's 8 ns was not kept: a shorter period only shortens
``t2`` for code 4 to about 21 ns.

Multiplicand line twenty times too slow
---------------------------------------

In ``mult_block`` at ``tt`` the first draft of the skewed line took about 20 ns for one node to
swing and left nodes hanging near 1.2 V, so ``out`` never rose. Its starving devices were 4 um
long and mirrored a 0.5 uA per um (at 1 um length) reference, which gave about 1 uA a branch against
some 25 fF of node capacitance. Where three skewed branches fight, the weak one also holds the node
away from the rail.
The line was rebuilt around cells whose switch sees a sharp edge: a gated starved inverter
followed by two restoring inverters. Its full scale is now 19.5 ns at ``tt``.

Skewed side branches lose narrow bands
--------------------------------------

With side inputs from cells i-3 and i-5, the taps span four cell delays, about 3 ns in this line.
For a band narrower than that span the side branches oppose the head and help the tail, so the
head is slower than the tail and the band shrinks at every cell. In ``mult_block`` at ``tt`` a 3 ns
band came out at 1.45 ns, and with cells near 1 ns even an 8 ns band was lost. The side branches
were removed, so the line now uses plain gated cells. This departs from the skewed line that the
specification asks for, and the skewed line stays on the pending list until a cell is found whose
side branches do not change the width of a band narrower than their span.

Floating node between the gate device and the switch
----------------------------------------------------

An nfet gate device passes only up to vdd less a threshold, so the node behind it drifted and head
and tail differed by about 13 ps a cell, even for a 20 ns band. The gate device now sits between
the switch and the starving device.

Band-width memory in the multiplicand line
------------------------------------------

Starving drains that recover through the starving device alone take about a nanosecond, so a cell
remembered the last band. Each drain is now tied to its rail by a finish device gated by the cell's
own inverter and a reset device gated by the previous cell's inverter. With an ideal bias the line
then carries 20 ns and 8 ns bands within 10 ps.

Bias kick from the switching lines
----------------------------------

Switching cells kick ``vbn`` through the gate-drain capacitance of the starving devices, which
moved an 8 ns band by 82 ps in ``mult_block``. Kit MIM decoupling capacitors on both legs of the
line bring it to 24 ps.

Write error of the accumulator cell
-----------------------------------

The first accumulator cell stacked two long-channel switches between the output and the input
device. In a hold the nodes below the switches discharge through the starving device, and when the
write resumes they take charge from the output, which jumps ahead. In ``acc_block`` at ``tt`` every
write stored about 1.3 ns more than its pulse, against a budget of 20 ps. Moving the second hold
switch to the rail, below the starving device, made it far worse (11.6 ns), because the starving
sources of all 32 cells then move at every enable edge and kick ``vbn`` through their gate-source
capacitance. The cell now cuts its stack above and below the input device, so the nodes between
keep their charge, and only the starving drain is discharged. The write error is 0 to 1.2 ns
depending on where the edge stops inside a cell. This is still far above the budget, and the
accumulator is the largest error source in the macro.

Reset that never reached the sequencer
--------------------------------------

In the first whole-macro run at ``tt`` neither register was flushed after reset and ``write_open``
stayed low, so the op wrote nothing. Verilator starts every register at zero, so the sequencer sat
in ``IDLE`` with its clock gate closed, and the asynchronous reset saw no falling edge of
``rst_n``. The clock gate is now also open while ``rst_n`` is low, so the reset branch runs on the
first clock. Icarus, which starts from unknown values, had not shown this.

Sequencer library not loaded by the command benches
---------------------------------------------------

The first command-bench decks named the d_cosim library as ``$ROOT/build/...``, which only
``signoff``'s own decks resolve. ngspice printed that it could not open the library and went on
with a sequencer that never moved, so the run ended without an ``out`` pulse. The deck writer now
resolves ``$ROOT``, and the measurement code fails a run whose log reports a library that did not
load.

Bias legs slow to wake under their real loads
---------------------------------------------

``bias_wake`` met its row (605 ns at ``tt``) while each leg carried a 0.4 pF stand-in. With the
real ring, multiplicand line and both accumulator lines on the legs, the vbp legs had not settled
2 us after ``pd`` fell. The multiplicand line's vbp decoupling capacitor went to ``vddl``, which
rises from 0 V when the header closes and kicked ``vbp_mult`` to 2.8 V. That capacitor now sits in
the register on ``vdd``. The legs are still slow, because the coarse p replica sits about 170 mV
from the core and the core's own 0.5 uA then slews every loaded leg back through its filter.
Driving the vbp core from the fine replica during the fine step did not help and was taken out.
The ``wake`` row stays pending.

Multiplicand full scale short at ff_hot
---------------------------------------

With the plain cells the line's full scale is 19.5 ns at ``tt`` but 11.8 ns at ``ff_hot``
(``mult_block``), below the 13 ns that a 12 ns multiplicand needs, and copies shrink by up to 2 ns
over four laps there. The cell delay is set mostly by the charge that the starving drains share
with the timing node, not by the mirrored current, so it does not scale with the timing capacitor:
a 2.2 um capacitor gave 26.4 ns at ``tt`` and 15.9 ns at ``ff_hot``, and 2.6 um gave 51.7 ns and
30.8 ns. With 2.2 um the whole macro read 9.9 % at ``tt`` for 8 ns by code 4 and the wrong code at
``ff_hot``, so the 2 um capacitor was kept. The bench reference was also changed from a
degenerated pfet, whose current moved with the supply and the resistor corner, to a pfet mirror
of a fixed 0.5 uA, which took the accumulator's full scale at ``ff_hot`` from 86 ns to 133 ns.

Narrow bands lost in the multiplicand line
------------------------------------------

A 2 ns band does not survive the plain-cell line at ``tt``: in ``mac_pair`` pair 1 (2 ns by code
1) ``out`` never pulsed, and ``mult_block`` loses 2 ns and 1.5 ns bands. The plan needs a 1.5 ns
band to survive four laps at every corner. No fix has been found yet. The rows that use 2 ns
multiplicands (``two_mac`` pair 1, ``single_mac`` at 2 ns, ``long_wait``) stay pending.

Spurious op after every op
--------------------------

In ``mac_modes`` and ``mac_pair`` at ``tt`` the second op of a run failed or gave a short ``out``
pulse. ``busy`` fell at the end of an op and rose again one clock later with no new pulse. The
step that ends an op returns to ``IDLE`` and raises ``flag_clear`` in the same clock, so on the
next clock ``IDLE`` still saw the last op's synchronized flags and started a new op, which then
sat in ``WAIT`` until the real pulses came or its window ran out. ``IDLE`` now ignores the
synchronizers while ``flag_clear`` is high. The Icarus scratch run of four ops showed the extra
rise of ``busy`` before the fix and not after it.

Pulse lost right after busy falls
---------------------------------

With the spurious op gone, the second op of every ``mac_pair`` run still gave no ``out`` pulse in
CI. The host starts the next op 5 ns after ``busy`` falls, and ``busy`` fell on the same clock that
raised ``flag_clear``. For the whole clock that followed, the accept flags were held clear, so the
falling edge of the next ``t1`` was dropped while the multiplicand register had already written it.
``busy`` now covers ``flag_clear``, and the inputs stay closed until it falls.

This fix was first taken out again, because in CI ``function_typical`` rose from 0.59 % to 9.2 % at
``tt`` with it. Both readings were taken at ngspice's default tolerance, where ``out`` moves by
more than a nanosecond with the placement of time steps (see the next entry). At the converged
tolerance the fixed sequencer gives 30.65 ns against 32 ns, 4.2 %, so the fix is kept.

Timing figures that follow the solver
-------------------------------------

The same ``mac_one`` deck gave 29.10 ns at reltol 1e-3 and 30.65 ns at 1e-4, and the first cut's
committed 0.59 % (31.81 ns) was a default-tolerance figure too. The study in
``doc/convergence.rst`` showed that reltol 1e-4 is converged to a few picoseconds while the maximum
step hardly matters, so every bench now runs at 1e-4. It costs about twice the CPU time of the
default. Later hand runs with every multiplicand cell's output saved placed the error in the
multiplicand band, which is 0.5 ns narrower at 1e-3 from the first lap on. After the write the head
is held at a cell boundary, where the resume depends steeply on the stop position, and the two
tolerances left it on either side of that boundary. The cause is in the cell, so the fix belongs to
the rebuilt cells, whose block figures must agree at reltol 1e-3 and 1e-4.

Ring calibrated on another netlist
----------------------------------

The first benches measured the ring in a deck that held only the ring path, so a mismatch sample
drew other devices there than in the macro, and the macro's loads were missing. Every macro run
now sends a ``t2`` pulse alone after its reset flush, stops after it, calls the bench script to
place its pulses from the ring edges it just measured, and resumes after a second reset with those
pulses. The op then checks its own ring edges and fails when they give another code or put T2
more than 10 % of P off the bin centre. The calibration and the second flush add about a fifth to
each run, but no second ngspice start.

A cheaper order that calibrated before the first reset, while Verilator's zero-initialised
sequencer already let the ring run, failed that check at ``ff_hot``: the ring ran at 10.3 ns 15 ns
and 400 ns into the run but at 6.1 ns in the op, which came after the flush. The calibration now
follows the flush, as the op does. Why the ring is slow before the first flush has not been
looked into.

Sum lost in the transfer back
-----------------------------

With the second op running, ``mac_pair`` pair 2 at ``tt`` gave 42.3 ns for both ops, so the second
``out`` showed the second product alone, and ``mac_modes`` case 2 (code 0 after a 4 ns op) gave no
``out`` pulse. X never kept the sum. X's data input is held low after a flush until X's enable has
fallen, and the sequencer went from X's flush straight into the read of Y, whose pulse writes into
X. The flush enable handed over to the write enable in the same clock, so the enable never fell and
X wrote zeros. A clock of rest (``X_REST``) now separates the flush from the transfer back. With
it, pair 2 at ``tt`` gives 85.1 ns against 96 ns and case 2 gives 4.24 ns against 4 ns
(``signoff sim``, schematic), so the sum is kept, and what is left is the accuracy of the cells.

Stuck in power-down
-------------------

In ``mac_modes`` case 8 ``busy`` rose when ``pd`` fell and never fell again. The clock gate opened
only while ``pd`` differed from its synchronized copy, and that copy settles one clock before the
state machine can act on it, so the gate closed first. On ``pd`` rising the state never left
``IDLE``, and on ``pd`` falling it entered ``POWER_DOWN`` and stayed. The gate now also stays open
while the state disagrees with the synchronized ``pd``. An Icarus scratch run of reset, a
power-down and two ops, which is not committed, went through ``POWER_DOWN``, ``WAKE`` and
``FLUSH_ALL`` back to ``IDLE`` after the fix. In ``mac_modes`` case 8 ``busy`` now falls 1.43 us
after ``pd`` falls, but the op that follows counts no ring edge, because the ring's bias leg has
not woken yet (the ``wake`` row), so the case still fails.

Benches far over their CPU budget
---------------------------------

A ``mac_one`` run at the converged tolerance takes 725 CPU-seconds on one thread, against a plan of
3 minutes an op, and the benches come to about 630 CPU-minutes against 180 (README, CPU time).
Measured with ``.option acct``, 70 s of every run go to setting up the netlist, because ngspice
expands each kit transistor with its own copy of its 48 binned models, and the device load takes 7.9 ms a Newton
iteration. The clock edges take about a third of the op's time points, since XSPICE devices force
trtol to 1, and the multiplicand laps take nearly half. ngspice also loaded the devices on every
core by default, which cost a third more CPU for the same run. The benches now run on one thread.
Loosening trtol moved ``out`` by 1.4 ns, and device bypass lost the ``out`` pulse
(``doc/convergence.rst``), so the rest of the saving has to come from a circuit with fewer devices
and fewer switching events.

Repeat lost in the op's last clock
----------------------------------

The sequencer's Icarus bench (``make sequencer-bench``) sent a second ``t1`` that ended after
``y_flush`` fell but before ``busy`` did. ``overflow`` stayed low and the pulse was not taken as a
new op either, so it vanished. The repeat flops shared the flags' asynchronous clear, which holds
them in reset for the whole clock of ``flag_clear``. A rejected pulse now toggles a flop of its
own that only ``rst_n`` resets, the clocked side raises ``overflow`` once for each toggle it has
not seen, and ``busy`` stays high until it has. The bench's nine cases pass after the fix.

Ramp-node accumulator cell, first attempt
-----------------------------------------

The accumulator cell still stores 1.16 to 1.44 ns too much for one held edge at ``tt`` (eight stop
positions across one cell, a 50 ns hold and a second write of 4 ns), against a budget of 20 ps.
We tried the cell of the plan: the state on one ramp node with a MIM capacitor, a starver of 16
unit devices under an nfet cascode, the data and hold switches between the cascode and the
starver, and a restoring inverter pair. It was worse. On the same block testbench it stored 1.8
to 3.8 ns too much at ``tt``, 1.4 to 4.2 ns at ``ss_cold`` and 2.5 to 3.4 ns at ``ff_hot``, and
a single 44 ns write with no hold gave +1.58 ns against +0.31 ns for the current cell. Whenever
the current stops, the starver pulls its own drain into deep triode, and the ramp refills that
charge through the cascode at every start and every resume. The drain took about 2 ns of a 4 to 5
ns cell to recover, and the charge does not scale down with the cell current. A pfet cascode bias
that stayed in range at every corner was not found either, so the rising cells ran 14 % slow at
``ss_cold``. These figures come from a block testbench of 32 cells run outside the project at
reltol 1e-5 (halving the tolerance and the step moved the write errors by at most 10 ps), which
is not committed. The cell stays as it is, and a starver whose drain is held while the cell is
idle is the next thing to try.

Ramp-node skewed multiplicand cell
----------------------------------

This was the third try at a skewed line. Each cell kept its state on a ramp node with a MIM
capacitor and a restoring inverter pair, and the node was driven by two starved paths under
cascodes: a side path of 7 unit devices, opened by the cell two back, and a main path of 13,
opened once the cell before had switched too, so the crossing fell at a weighted mean of the two
input times. A line of 24 such cells (16 MOS a cell) had a full scale of 18.0 ns at ``tt``, 24.8
ns at ``ss_cold`` and 15.3 ns at ``ff_hot``, so the corner spread was already outside its budget
at ``ss_cold``. It lost the 2 ns band in the first lap at every corner, carried the 12 ns band
through four laps only at ``ss_cold``, and at ``tt`` lost every band of 4.5 ns or less. One held
edge was off by -262 to -807 ps over ten stop positions at ``tt``, against -309 to -704 ps for a
plain line of the same delay. After a hold the first cell took about 1.5 ns to switch for a head
and 0.4 ns for a tail, so a 2 ns band barely reached the third cell, and at the lap the tail
reached that cell's side input first and erased the band. An open pfet path also left its
starver drains at the supply, about 0.5 V from where they work, so the ramp jumped when the path
turned on. These figures come from a block testbench of the line run outside the project at
reltol 1e-4 with a 100 ps maximum step and no convergence run, which is not committed. As with
the accumulator cell, the starver drains must be kept near their working level while a path is
off. The line keeps its plain cells, and ``multiplicand_line_skewed`` stays pending.

Steered accumulator cell
------------------------

The third accumulator cell kept its starver drain at its working level through a hold. Every cell
has the same polarity: its input falls, a pfet starver of 8 by 0.5 um charges a MIM ramp through
a switch, and one ratioed inverter (threshold near 0.63 V) restores the ramp and drives the next
cell. While the enable is low the starver current flows through a copy of the switch into a dump
branch to ground, which a device on the cell's own output cuts once the cell has switched, so only
the cell that holds the edge draws current. The steering node then stays within 9 mV of its
running level at every corner, and the cell needs 8 MOS, as many as the current one.

It still missed the 20 ps budget. At ``tt`` and reltol 1e-4 eight stops across one cell gave write
errors of -374 to +192 ps, and at ``ss_cold`` up to +1.68 ns. With a fixed ``vbp`` instead of the
bias leg, stops in mid-cell came within 14 to 45 ps of the enable width at the line, but stops
within about 1 ns of the handover between two cells were off by -440 to +156 ps. A cell that has
just started still passes the charge of its starver's drain into its ramp over about 1 ns, and a
hold inside that window sends the rest into the dump, while the restoring inverter of a held cell
keeps moving and lets the next cell start through its own dump. A held cell also pulled
``vbp_accx`` down by about 1.8 mV, and the leg took about 100 ns to recover, so the read after a
hold ran at another speed, and an edge held 10 us at ``ff_hot`` moved 1.82 ns on the bias tree
against 15 ps on a fixed ``vbp``. The figures did not settle with the solver either: reltol 1e-3
at trtol 7 moved the full scale by 8.5 ns, and 1e-4 against 1e-5 still moved the errors by 18 to 58
ps. The full scale spread +48 % and -29 % over the corners. The data latch of the current
register leaves the first cell dumping in a flushed line (4.1 uA), and a latch that avoids it
made every write 0.25 to 1.1 ns short. These figures come from a block testbench of 32 schematic cells
run outside the project at ``tt``, ``ss_cold`` and ``ff_hot`` on one thread with a 1 ns maximum step,
which is not committed. Steering keeps the drain still, but the start of a cell and the bias leg
behind it still depend on the hold, so the cell stays as it is.

Steered multiplicand cell
-------------------------

We tried the same steering in the plain multiplicand cell, so that a held head would keep its
starver drains at their working level, and then a version with a cascode on each side and a copy
of it in the dump. Both were worse than the present cell in ``mult_block`` at ``tt`` (reltol 1e-4,
the band held 100 ns after the write). The steered line had 18 MOS a cell and a full scale of 21.5
ns, wrote 4 ns bands within 13 ps but gave copies of an 8 ns band from -189 to +529 ps and of a 12
ns band from -745 to -335 ps off, and over eight stops across one cell its write error ran from
-189 to -1,578 ps. Its fourth 8 ns copy moved from 9.31 to 8.24 ns between reltol 1e-3 and 1e-5.
At ``ss_cold`` its copies were 11.7 to 14.2 ns and at ``ff_hot`` 2.4 ns. The cascoded line (22 MOS
a cell, with cascode gate voltages from the bench because the bias tree has none) agreed within
21 ps over the tolerances, but every held edge came out 70 to 400 ps early, and its bands drifted
towards about 8.17 ns over the laps whatever T1 was, so the line forgot the multiplicand. No line
kept a 2 ns band. The reason is in the cell: the drain of a running starver has no working level to
hold, since every transition starts with a charge-sharing jump from the rail that sets most of the
delay (a cell started without it took about 3 ns against 0.8 ns), and the enable device above the
drain leaves saturation over the last part of the ramp. These figures come from block testbenches of
the schematic run outside the project, which are not committed. The line keeps its plain cells. A cell whose
delay is the ramp alone, with no jump, has to come first, and steering can only help after that.
