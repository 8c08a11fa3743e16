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

Cascode bias tree, first cut
----------------------------

The new tree (``spice/bias_cascode.spice``) has one wide-swing cascode core at the 0.5 uA
reference, three legs (ring, multiplicand, and one for both accumulators), each with ``vbn``,
``vcn``, ``vbp`` and ``vcp`` lines behind 200 kohm and a MIM, and a wake boost made of a
pre-scaler at eight units and a boost core at two hundred, fed from the core through cascoded
copies. Four failures were met and mended on the way:

- The core locked with ``vbn`` near the supply, because the ``vcn`` generator was fed from ``vbp``
  and closed a loop through the cascodes, and an nfet ``iref`` switch capped ``vbn`` at 1.15 V.
  The generator is now fed from ``vbn`` alone and ``iref`` enters through a transmission gate.
- A cascode gate generator made of one triode device needed 31 um of gate, about 120 ns a time
  constant, so the boost could not settle. A triode device in series with a poly resistor is faster
  and keeps the starver's margin flat over the corners (about 120 to 130 mV).
- A ``mult`` parameter on ``res_high_po`` does not put resistors in parallel in ngspice, and ``m``
  does.
- The boost gates kicked the lines when they opened and leaked a few nA into the 200 kohm lines at
  ``ff_hot`` when off, which left about 1 % offsets. Each boost path is now a long and a short gate
  that open in turn, with a dummy of a third of the short gate's width.

It still misses the wake at two corners. ``bias_block`` first read each leg's final value at the
end of its 8.2 us run, which at ``ss_cold`` was still 120 to 135 mV short of the operating point on
the ``vcn`` lines, so its first figures there (7716 ns) were wrong. It now takes the final values
from the operating point with ``pd`` low. On that footing (``signoff sim``, schematic, reltol
1e-4, 1 ns maximum step, gear) every leg settles within 0.1 % in 847 ns at ``tt``, while at
``ss_cold`` the legs are still 3.85 % off after 8.2 us and at ``ff_hot`` 0.128 % off. At
``ss_cold`` ``vcn`` sits at 0.99 V on a 1.62 V supply, where neither half of a transmission gate
conducts (the pfet threshold is about 1.0 V there and the nfet's, with body effect, about 0.85 V),
so the ``vcn`` lines stall 130 to 200 mV low and pull the core when the legs join. At ``ff_hot``
off boost gates leak into the 200 kohm lines. The static current is 1.81 uA at ``tt``.

Two more attempts at the corner wake failed:

- Pfet pass gates with their wells on the boost side brought the ``ss_cold`` residual to 1.42 %,
  but forward-biased at ``tt`` once the boost core stopped and pulled ``vcn`` down 27 mV. With the
  join and hold wells on the core side and the boost wells on the line side, ``ss_cold`` came to
  1.05 % and ``tt`` to 1234 ns.
- A slice of the boost core's own ``vcn`` generator at each line (100 branches, cut at its source
  and at its foot, where a plain switch conducts) brought the ``vcn`` lines within about 1 mV at the
  end of the boost at ``ss_cold``, but every way of cutting it kicked the lines by 1 to 15 mV, and
  the wider ``vbn`` gates it needed injected 0.07 mV at ``tt``. The best variant ended within the
  band at ``ss_cold`` only after 6650 ns, and took 4386 ns at ``tt``. It was not committed.

These are three recorded attempts, so ``wake`` stays on the pending list with the tree's best
figure. A ``vcn`` boost path that needs no pass gate near 1 V is the next thing to try.

Cascoded gated ring, first cut
------------------------------

The first cascoded ring had eight-unit starvers of the core's length under cascodes from the ring
leg, with the switches at the output. Its period was 7.96 ns at ``tt``, 11.52 ns at ``ss_cold``
(+45 %) and 9.71 ns at ``ff_hot`` (+22 %) in ``ring_cascode_block`` (``signoff sim``, schematic,
20 ps maximum step), outside the -20 to +35 % budget, and its first cycles were short (6.69, 7.36,
8.87 and 8.92 ns at ``tt``). The output switches shared charge with the cascode drains, and the
slow starved tail then crossed the plain restoring inverters' dead zone, which took 0.55 to 0.62 ns
at ``ss_cold``. With the switches at the rails the ring stalled at mid-supply, where both starved
currents balance while both switches conduct, and starving both edges left the pfet cascodes'
drain capacitance setting a floor near 12 ns.

The ring now starves only the falling ramp. Each stage steers a running 14 uA nfet current from a
dump to its ramp, the rising edge is a reset, and a restoring pair follows each ramp. The dumps are
cut while ``en`` is low, and stage 0 starts three slow inverters after ``en``, because each
starver's source needs about 1 ns to recover and the first period came out 9 % short without the
delay. Its period is 7.74 ns at ``tt``, 7.55 ns at ``ss_cold`` (-2.4 %) and 8.50 ns at ``ff_hot``
(+9.8 %), and the first four periods at ``tt`` agree within 16 ps (``signoff sim`` of
``ring_cascode_block``, schematic). Half the step and half the tolerance moved the period by 2.5 to
4.8 ps. Hysteresis in the restoring stages was tried and dropped: it moved the trip points and the
period went to 17 ns.

Armed and steered accumulator ramp cell
---------------------------------------

This third rule-built cell (``spice/accumulator_ramp.spice``, 37 MOS) has a 60-unit nfet starver
at 30 uA, a 60-unit cascode to a 66 fF ramp MIM and an identical cascode to a dump. Enable switches
next to the starver drain steer the current between the ramp path and a hold dump, a data switch
next to each cascode source keeps a cell that has not started isolated, and an arming dump of the
same stack runs from the start of the cell before until the cell's own output has switched. A
``park`` input cuts every dump for a long hold. A ratioed detector (nfet w=2.5 l=0.5, sigma_Vm 3.0
mV) gated by E restores the ramp. Sixteen cells give 132.4 ns at ``tt``, 126.3 ns at ``ss_cold``
and 147.5 ns at ``ff_hot``. Six failures were mended on a five-cell line at ``tt``:

- With the switches ordered starver, data, E, the hold dump pulled the floating cascode source of a
  cell that had not started, and the next two cells ran 140 to 330 ps fast. The E switches now sit
  at the starver drain and the data switch at the cascode source.
- The 60-unit cascode's source rose about 0.2 V at every stop, taking about 20 fC from the ramp,
  and the detector tripped early on the dip (up to -1.6 ns). A kick capacitor now lifts the running
  cell's cascode source past cut-off during a hold and returns it before the resume.
- A current-source detector load gated at its source leaked into the detector node during a hold
  (-0.5 to -2.7 ns), a cascoded load lost its source charge (+1.2 ns), and an ungated ratioed
  inverter lagged the ramp by about 1 ns and caught up during holds (-1.1 ns).
- Channel charge from the enable edges drove the switch mid nodes to about -0.5 V and turned on a
  data switch that should have been off. Half-size dummy switches cancel it.
- Kicking every started cell made the finished cells' cascodes conduct backwards into ``vcn``
  (-0.7 to -2.2 ns). Only the running cell is kicked now.
- Flush pull-ups of w=2 lost to the starver, so a flush crept through the line at about 10 ns a
  cell. They are w=6 now.

The cell still misses every row by 10 to 80 times. On the bench's bias of kit devices
(``signoff sim``, schematic, reltol 1e-4, 200 ps maximum step) 24 stops across one cell gave a hold
spread of 661, 681 and 813 ps and a fixed part of -208, -52 and -692 ps at ``tt``, ``ss_cold`` and
``ff_hot`` (``acc_block``), a 10 us parked hold drooped -569, +8306 and +3303 ps, and a write after
it differed by +310, -9668 and +5429 ps (``acc_hold``). The main cause is the shared ``vcn`` line.
Every ramp swing pulls it through the cascode's overlap capacitance, about 16 fC a cell, and the
bias takes microseconds to recover, so the speed of a cell depends on how the line has run over the
last few microseconds: the reads drifted by 3.9 ns at ``tt`` and 30 ns at ``ss_cold`` over one
bench. With ideal ``vbn`` and ``vcn`` six stops at ``tt`` gave a 14.6 ps spread and a +143 ps fixed
part (a scratch deck, not committed). The figures also follow the solver: reltol 1e-3 with
``xtrtol`` 7 moved the hold error by 215 ps against 1e-4 (``acc_convergence``), so none of them is
converged to 10 ps. A ``vcn`` line that the ramps do not drag, or a coupling of opposite sign, is the
next step.

Skewed multiplicand line with two nfet ramps a cell
---------------------------------------------------

This fourth skewed line (``spice/multiplicand_skewed.spice``, 33 MOS a cell, 44 cells) times every
edge on an nfet discharge: each inverting cell has one ramp for an edge arriving on its main input
and one for its complement, each precharged to the supply and discharged by a main path of 40
units (20 uA) from the cell before and a side path of 20 units from the cell two back. A latch
pulled up by the ramps restores them. Its cell delay is 0.42 ns at ``tt``, 0.55 ns at ``ss_cold``
and 0.33 ns at ``ff_hot`` on ten-cell lines. Four failures were mended:

- With the pull-downs of the latch made weak so that a ramp's pfet could win, an output could not
  fall. Each pull-down is now cut while the input that starts its ramp is active.
- With the steer below the cascode, the cascode source recovered slowly after a pass, so a tail
  started from another level than a head, and narrow bands shrank about 60 ps a cell. The steer
  now sits above the cascode.
- A 1 um precharge stack could not refill a tail ramp in time at ``ss_cold`` and lost the 2 ns
  band. It is 4 um now.
- Cascodes of the starver's unit count kept the cell near 0.55 to 0.6 ns whatever the MIM, from
  their overlap and junction capacitance, so the cascodes are a quarter of the starver's units.
  Their margin above saturation has not been measured.

Two kit facts cost time here. An nfet of l=0.15 with 2 to 3.5 um fingers falls in a bin with a
negative mobility at ``ff_hot``, so the enable driver uses single-finger devices. A ``.if`` in a
deck broke the kit's capacitor parameters in ngspice, so the bench runs the skewed and the plain
line side by side instead of swapping them.

The line keeps each lap after the first within 1.5 ps at ``tt`` (8 ns; 2 and 12 ns bands gave 1.5 and
3.3 ps with an earlier enable driver) and 9.2 ps at ``ff_hot`` (2 ns), but
misses the rest (``mult_block`` on the schematic, reltol 1e-4, 20 ps maximum step; 10 ps and 5e-5
moved no copy by more than 2.4 ps). The first pass adds +47 ps at 8 ns and +103 ps at 2 ns at
``tt``, from the write path (two inverters for ``d`` and one for ``d_b``) and from the last cell's
slower output. The band's hold is off by 15 to 106 ps over four stop positions against 15 ps,
because the stop switch below the cascode cuts the cascode off at every stop and the number of live
paths depends on where the edge stopped. At ``ss_cold`` the band is lost after its hold. The plain
line of the same delay did no worse on the hold (-76 to +69 ps), so the skew's averaging is not
shown. The same deck run through ``signoff sim`` (which sets ngspice's ``hsa`` compatibility mode)
gave an 8 ns copy 70 ps longer than on a header without it, which is not understood yet.

Armed and steered accumulator ramp cell, second attempt
-------------------------------------------------------

The second attempt started from the charge that each event puts on the accumulator leg's lines, on
a five-cell line at ``tt`` with ideal ``vbn`` and ``vcn``. A cell's speed moves 1.4 % for each mV
of ``vbn`` and 0.016 % for each mV of ``vcn``, and on 5 pF one fC is 0.2 mV. The first cell put 40
to 60 fC on ``vcn`` at every write and 311 fC at a flush of five cells, because cascodes fell into
triode: the ramp cascode as its ramp bottomed, and the dump cascode when its drain was cut. Four
failures were mended:

- The dumps are now cut under their cascodes, whose drains stay on the line supply, a third switch
  cuts each starver as its cell switches, and a cascode copy driven from the cell's complementary
  output empties as the ramp cascode fills. ``vcn`` now takes at most about 30 fC an event.
- The last two starvers stopped at full and left -23 fC on ``vbn`` until the flush. Two line-end
  dumps keep two starvers running after the last cell until cells 1 and 2 re-arm.
- During a flush the cells' inputs and outputs fell at different times, so every starver ran for a
  moment, which put an 8 mV spike on ``vbn`` and left it 1.8 mV high. The run paths and the dumps
  are now cut while flushing. The read drift over the 16-cell bench fell from -1066 ps to -86 ps.
- The enable gates fall about 0.18 ns slower than they rise, so every extra enable pulse added
  about 180 ps. This was the unexplained +143 ps fixed part on ideal bias. The enable now passes a
  second ``or3`` inverted. It was balanced at ``tt`` only.

On the 16-cell bench at ``tt`` (``signoff sim`` of ``acc_block``, schematic, reltol 1e-4, 200 ps
step, bench bias of kit devices) the full scale is 139.3 ns, 22 of 24 stops lie between +41 and
+80 ps and the other two at +12 and -67 ps, so the spread is 147 ps and the fixed part +56 ps. Still
missed is the park: stopping two starvers moves about 12 fC of channel charge each onto ``vbn``,
4.7 mV on 5 pF, so the speed changes by about 6.6 % for microseconds after a park or a re-arm.
Before the flush fix ``acc_hold`` gave a droop of -1846 ps and a write after a parked hold of +438
ps, and ``acc_convergence`` 192 ps between reltol 1e-3 with ``xtrtol`` 7 and 1e-4. Neither bench was
rerun on the last netlist, and no corner other than ``tt`` was run. Re-arming microseconds ahead of
a resume, or a charge of the starver's own geometry switched against ``park``, is the next step.

Multiplicand write moved by the kit cells' capacitance
------------------------------------------------------

With every kit cell of the macro and its host taken from its layout extraction, one MAC of 8 ns by
code 4 at ``tt`` gave 30.22 ns, 5.56 % (``mac_one``), against 30.64 ns on the cells' plain netlists.
Hand reruns of the ``mac_one`` deck with the register's nodes saved showed the four copies at 6.68
to 6.95 ns (7.09 to 7.15 ns on the plain netlists), so the 4.24 % had been the remainder of copies
about 11 % short and accumulator writes about 7 % long. The band lost most of its width at the
write. The enable was gated by ``t1`` with the data already high, so the first cell started the head
from rest and took 1.53 ns from the enable to its output, against 0.77 ns for a cell in a running
line. With the extracted cells the enable also fell 80 ps later, which moved the point where the
head of the held band stopped, and the band lost another 0.45 ns at the resume.

The register now keeps its line running while it is open for a write, so ``t1`` enters as data
through the same select and first cell as every lap. The enable is ``write_open``, the output,
``lap_req`` and the flush through one ``or4``, and the trigger flop is gone. ``lap_req`` rises
0.24 ns after the output falls, before the ``or4`` output can fall, so the laps now run back to back.
At ``ff_hot`` and 1.62 V the first version lost the gap behind a 12 ns band in its third lap and
gave 135.9 % (``crossing_gap``), because the line's full scale there was 13.6 ns against the 14 ns
it needs. Without the 0.75 ns that the old write lost, the head went deeper. The line now has 28
cells instead of 24.

On the extracted cells the copies are now 7.93 to 8.12 ns and 8 ns by code 4 gives 32.558 ns,
+1.75 % at ``tt`` (``mac_one``, schematic analog blocks). The buffered host, with kit ``buf_2``
drivers, 100 ps edges and ``t2`` 20 ns after ``t1``, gives 31.431 ns, -2.23 % against 4 x 8.037 ns.
12 ns by code 4 at ``ff_hot`` and 1.62 V gives +0.33 %, and 8 ns by code 4 at ``ss_cold`` +20.4 %.

What remains is the first-cut cell's steep dependence on where an edge stops. The two hosts leave
the head of the 8 ns band on either side of a cell's output edge, which moves every copy by about
0.3 ns. The tail is held 0.9 ns after the data falls, 0.16 ns past the first cell's output edge. On
the plain netlists that delay was 0.69 ns, before the edge, and every copy gained 0.75 ns (+10.2 %).
Two ways to give the tail more margin were tried and dropped. An ``or4_2``, whose enable falls about
0.15 ns later, gave -2.18 % at ``tt``. Matched kit delays on ``t1`` and ``write_open`` ahead of the
select held the tail early in the first cell's ramp, 0.12 ns after the data fell at ``tt`` and
0.04 ns at ``ff_hot``. That cell then resumed as if started from rest: +4.84 % at ``tt``, +0.55 %
from the buffered host, +6.37 % for 12 ns at ``ff_hot`` and -16.5 % at ``ss_cold``.

The CI run at 3d06f27 shows the other side of the change. A 4 ns band now leaves the line
accurately (26 ps short at code 1, from a hand rerun), but the accumulator's write and transfers
add 0.41 ns to it, which the old copies, a quarter short, had hidden. So 4 ns gives 9.7 to 19.4 %
in ``single_mac``, and three ``modes`` cases that passed before (a bin edge, a missing ``t2`` and a
repeated ``t1``, all at 4 ns) now miss. 8 ns by code 4 at ``ff_hot`` went from 11.6 % to 5.79 %,
and 2 ns by code 1 at ``ff_hot`` now gives an ``out`` pulse (11.8 % in ``long_wait``, 28.6 % in
``two_mac`` pair 1).

Reject flops that reset only on a falling ``rst_n``
---------------------------------------------------

``t1_reject`` and ``t2_reject`` in ``rtl/sahmac_sequencer.sv`` are clocked by the pulses' falling
edges and reset asynchronously on a falling edge of ``rst_n``. With ``rst_n`` low from time zero no
such edge comes, so in Icarus both stay unknown and ``busy`` is unknown after reset is released (a
hand run of the sequencer alone, not committed). Not fixed yet: the flops must be held reset while
``rst_n`` is low, and ``logic_reset`` in ``signoff/pending`` brings the test.

Line supply floating in standby from power-up
---------------------------------------------

The ``standby`` deck starts at the DC operating point with ``pd`` high and gives 1461 nA at
``ff_hot`` (CI at 3d06f27). When the supply ramps up from zero with ``pd`` held high, the header
never drives ``vddl``, which floats, and the kit cells on ``vdd`` that read the lines' far ends and
the ring output conduct, so standby is far higher: 15.0 uA with ``vddl`` at 0.76 V, from that deck
at ``ff_hot`` run by hand with the supply, host and ``pd`` ramped from zero over 1 us (schematic
analog blocks, kit cells extracted). Not fixed yet: the lines need a defined level while powered
down. The README and ``signoff/pending`` (``standby``) say which history the figure holds for.

``busy`` falls before the bias settles after power-up
-----------------------------------------------------

After power-up ``busy`` falls when the reset flush ends, 16 clocks after ``rst_n`` rises, while the
bias tree is still settling, so an op started then runs on an unsettled bias. After ``pd`` falls the
sequencer waits 50 clocks of wake, which the first-cut tree does not settle within either
(``wake``). Not fixed yet: the sequencer should also wake after reset. Until then the README tells
the host to wait for the bias before the first op, as after ``pd`` falls, and ``power_up_wait``
stands in ``signoff/pending``.

No 12 ns band fits the line at ``ff_hot``
-----------------------------------------

The README gave the multiplicand lap period as 16.27 ns at ff, 1.62 V, 85 C and called that the
fastest crossing, so the 14 ns budget looked met, although ``doc/crossing_runs.rst`` already showed
``ff_hot`` at 1.98 V to be faster. Hand runs at ``ff_hot`` (schematic analog blocks, kit cells
extracted, not committed) give a lap of 12.38 ns for an 8 ns band with its laps back to back
(16.31 ns at ff, 1.62 V, 85 C), and 12.35 ns from ``t1c`` to ``m_out`` for the 28 cells on their
settled bias tree. In the macro deck, with the supply ramped up from zero and the host's kit
``buf_2`` drivers, the head of a 12 ns band reaches ``m_out`` 12.14 ns after ``t1`` rises, while the
band is still being written, so 12 ns by code 4 as the first op 5 us after power-up, and 12 ns by
code 2 with ``clear`` 7 us after, give no ``out`` pulse and raise ``overflow``.

The ``ff_hot`` figures of ``function_corners`` (5.79 %) and ``two_mac`` come from ops 400 ns after
the operating point, while the bias still settles and the delay cells run slower (the calibration
ring at 5.92 ns, against 3.56 ns settled in ``ring_block``). 8 ns by code 4 as the first op after
power-up gives +9.28 % 8 us after power-up, with every leg settled (35.06 ns against 4 x 8.021 ns;
copies of 8.09 to 8.19 ns and about 2.5 ns from the accumulator's write), and +9.71 % 3 us after;
with ``clear`` 5 us after power-up it gives +7.57 %. So ``function_corners`` fails at ``ff_hot`` as
well as at ``ss_cold``. Not fixed yet: the line needs a lap of at least 14 ns at ``ff_hot``, and the
macro benches start their ops 400 ns after the operating point, after ``busy`` falls but before the
bias settles, which the sequencer allows (``power_up_wait``). The README and ``signoff/pending`` now
give the ``ff_hot`` figures with the history they hold for.
