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
