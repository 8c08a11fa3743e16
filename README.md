SAHMAC
======

SAHMAC is a time-domain multiply-accumulate macro for SKY130 at 1.8 V, for the always-on feature
path of a sensor-hub chip. A multiplicand arrives as a pulse width T1 (2 to 12 ns) on `t1`, and a
multiplier as a second pulse on `t2`, which a gated ring oscillator quantizes into a code k of 1
to 4. The multiplicand register hands out k copies of T1, the copies are added into a time held in
a pair of accumulator delay lines, and after every op the running sum leaves the macro as one
pulse on `out`. Every delay cell is current-starved from one bias tree and draws current only
while it switches, and the ring runs only while `t2` is high. The target is under 20 uW at
100 kOp/s with a worst single-MAC error of 5 %, over 1.62 to 1.98 V and -20 to 85 C, untrimmed.

```
           +-----------+     +------------------+  m_out  +---------------+  x_read  +---------------+
 t1 ------>| edge      |---->| multiplicand     |-------->| accumulator X |--------->| accumulator Y |
           | cond.     |     | register (laps)  |         | (running sum) |<---------| (complement)  |
           +-----------+     +------------------+         +---------------+  y_read  +---------------+
 t2 ------>| edge      |--+           ^  ^                      ^   |                   |  |
           | cond.     |  |  +------------+                     |   |                   |  +--> out
           +-----------+  +->| gated ring |--- ring --+         |   | full flags        |
                             +------------+           v         |   v                   v
 clk, rst_n, pd, clear ------------------------> sahmac_sequencer (Gray counter, laps, gate table)
                                                       |
 iref ----> bias tree (four filtered legs, wake-up boost, line supply header) ----> every line
```

The analog blocks are hand-written SPICE on `nfet_01v8` and `pfet_01v8` in `spice/`, one block a
file. The sequencer is one SystemVerilog module, `rtl/sahmac_sequencer.sv`, which runs inside
ngspice through d_cosim and Verilator. Kit `sky130_fd_sc_hd` cells stand at every boundary between
the logic and the analog blocks.

Pins and operation
------------------

| Pin | What it carries |
|---|---|
| `vdd`, `vss` | Supply, 1.62 to 1.98 V, and ground |
| `iref` | The reference: 0.5 uA into the pin from a source on `vdd` (the benches use a pfet mirror, `benches/iref_source.spice`). Every starved delay scales with it |
| `clk` | The sequencer's clock, 50 MHz. Its counts are written for that rate: 50 clocks (1 us) of wake, flushes of 16 and 6 clocks, a window of 106 clocks for the second pulse and a watchdog of 40 clocks |
| `rst_n` | Reset, active low. After it rises the sequencer flushes every line for 16 clocks |
| `pd` | Power-down, active high. It switches off the bias tree and the line supply `vddl` |
| `t1`, `t2` | The multiplicand pulse, 2 to 12 ns, and the multiplier pulse. An op takes one of each, and the second must end within the window after the first |
| `clear` | Read when both pulses have arrived: high starts the op from an empty sum and clears `overflow` |
| `out` | The running sum, as one pulse after every op |
| `busy` | High from the end of an op's first pulse until its flushes end, through the reset flush, and from power-down until the wake and flush after `pd` falls have ended |
| `code2`, `code1`, `code0` | The multiplier code of the last op, 0 to 4 |
| `overflow` | Sticky: raised when an op goes wrong, such as a ring count above 4, a missing or repeated pulse or a sum past the accumulator's full scale, and reset by `rst_n` or a `clear` op |

`busy` does not cover the bias settling after power-up. It falls when the reset flush ends, 16
clocks after `rst_n` rises, before the bias tree has settled, so an op started then runs on an
unsettled bias. The first op must wait for the bias as after `pd` falls, for the settling time of
the `wake` row (see Results), which the 50 clocks of wake do not cover on the present tree either.

Results
-------

Every figure below, unless its row says otherwise, comes from the schematic of the analog blocks (no
block is drawn yet), with every kit cell of the macro and of the bench host taken from its layout
extraction (capacitance only), as `signoff` does for a cell listed with `parasitics = "c"`. Figures
marked CI come from `signoff run signoff/sahmac.toml` in `.ci/run` on a clean clone at commit
3d06f27, and the runs at 5078820, 2abf3d0 and c9a87bb gave the same figures; the others from
`signoff sim` of the named bench. Every macro bench runs at reltol 1e-4, the setting that
`doc/convergence.rst` chose; at 8 ns by code 4 halving it and the step still moves `out` by 45 ps,
so that figure is not converged to 10 ps (`mac_one_convergence` in `signoff/pending`).
`signoff/pending` lists every row that is not met and every part that is not built yet.

| Row or figure | Limit | Figure | Run |
|---|---|---|---|
| `function_typical`: one MAC, 8 ns by code 4, `tt` | at most 5 % | 1.75 % (32.56 ns against 32 ns); 2.17 % at reltol 2.5e-5 (`doc/convergence.rst`); -2.23 % from kit `buf_2` drivers with `t2` 20 ns after `t1` (31.43 ns against 4 x 8.037 ns, `make mac-buffered`) | CI, `mac_one` |
| `function_corners`: 8 ns by code 4 | at most 8 % | 1.75 % `tt`, 20.4 % `ss_cold`, 5.79 % `ff_hot`. The `ff_hot` figure comes from an op 400 ns after the operating point, while the bias still settles. The first op after power-up fails at `ff_hot`: +9.28 % (35.06 ns against 4 x 8.021 ns) 8 us after power-up, with every leg of the bias settled, and +9.71 % 3 us after; an op with `clear` 5 us after power-up gives +7.57 %. So the row fails at `ff_hot` as well as at `ss_cold` | CI, `mac_one`; after power-up: hand runs (not committed) of the macro deck at `ff_hot` from a supply ramped up from zero, with the host's kit `buf_2` drivers and `t2` at its bin centre 20 ns after `t1` falls |
| `single_mac`: 2 to 12 ns by codes 1 to 4, `tt` | at most 5 % | 8 and 12 ns: 0.1 to 7.6 % (worst 8 ns by code 1); 4 ns: 9.7 to 19.4 %; 2 ns gives no `out` pulse | CI, `mac_one` |
| `mismatch`: 8 ns by code 4, 12 samples | sigma at most 2 % | 20.2 % | CI, `mac_one` |
| `two_mac`: pairs 1 and 2 | at most 8 % | pair 2: 0.98 % `tt`, 13.6 % `ss_cold`, no second `out` pulse at `ff_hot`; pair 1: 28.6 % `ff_hot`, no `out` pulse at `tt` and `ss_cold`. The `ff_hot` figures come from a first op 400 ns after the operating point, while the bias still settles. On a settled bias every 12 ns op fails at `ff_hot` (see the lap period row), so pair 2 (12 ns by code 4) fails there from its first op; pair 1 has not been run on a settled bias | CI, `mac_pair`; after power-up: the hand runs of the lap period row |
| `cycle_time` | at most 2 us | pair 2: 930 ns `tt`, 1215 ns `ss_cold`; pair 1: 870 ns `ff_hot`; no figure where `out` is missing | CI, `mac_pair` |
| Analog power at 100 kOp/s (`power` needs the sequencer too) | at most 20 uW | 6.49 uW: 30.0 pJ an op and 1.94 uA idle | CI, `mac_power` at `tt` |
| Standby, analog part, `ff_hot` (stretch) | at most 200 nA | 1461 nA, from a run that starts at the DC operating point with `pd` high. With `pd` high from power-up, `vddl` is never driven and floats (0.76 V), the kit cells on `vdd` that read the lines' far ends and the ring output conduct, and standby fails by far more: 15.0 uA | CI, the `standby` deck's `analog_current_na` (`signoff` prints the stretch row as not measured, since the deck leaves out the sequencer); from power-up: that deck by hand, with the supply, host and `pd` ramped from zero over 1 us |
| `wake` | at most 1000 ns | not settled within the bench's 2 us at any corner | CI, `bias_wake` |
| `hold_droop` (project row), 10 us | within 15 ps | 320 ps `tt`, 366 ps `ss_cold`, 510 ps `ff_hot` | CI, `hold_droop` |
| `modes` (project row), nine cases at `tt` | no failed check | 8 of 9 cases fail: clear on a non-empty sum (4.60 ns against 4 ns, and `overflow`), code 0 (counted as code 1), a code above 4 (19.1 ns against 16 ns), `t2` on a bin edge (13.6 ns against 12 ns), a missing `t2` and a repeated `t1` (4.39 and 4.38 ns against 4 ns), `t2` 500 ns after `t1` (9.31 ns against 8 ns), and the op right after wake (no ring edge). Case 9, `clear` with code 0 on an empty sum, gives no `out` pulse, as it must | CI, `mac_modes` |
| `long_wait` (project row), 2 ns by code 1, `t2` 2 us after `t1`, `ff_hot` | at most 8 % | 11.8 % (2.24 ns) | CI, `mac_one` |
| `sequencer_bench` (project row), the sequencer alone on Icarus around stand-ins of the blocks, nine cases | no failed case | 0 failed | CI, `sequencer_bench` |
| `crossing_gap` (project row), 12 ns by code 4, ff, 1.62 V, 85 C | at most 8 % | 0.33 %, met | CI, `mac_one` |
| Ring period | 8 ns (budget) | settled: 5.81 ns `tt`, 10.79 ns `ss_cold`, 3.56 ns `ff_hot`; from a `t2` pulse 390 ns after a `mac_one` run starts, while the bias still settles: 6.03, 10.68 and 5.92 ns | settled: `ring_block` from the operating point (`doc/crossing_runs.rst`, before the kit cells were taken from extraction); the others: CI, `mac_one`'s calibration transient |
| Multiplicand lap period (28 cells and the loop) | at least 14 ns at the fastest crossing (budget) | 21.87 ns `tt`; 12.38 ns at `ff_hot` (1.98 V), the fastest corner, below the budget; 16.31 ns at ff, 1.62 V, 85 C, a supply crossing slower than `ff_hot`. At `ff_hot` the 28 cells alone take 12.35 ns from `t1c` to `m_out`, and no 12 ns band fits the line: its head reaches `m_out` 12.14 ns after `t1` rises, while the band is still being written, so every 12 ns op there fails, with no `out` pulse and `overflow` raised (12 ns by code 4 as the first op 5 us after power-up, 12 ns by code 2 with `clear` 7 us after) | `tt`: hand reruns of `mac_one` decks with the register's nodes saved; the others: hand runs (not committed) of the line on its settled bias tree, of an 8 ns band with its laps back to back, and of the macro deck at `ff_hot` from a supply ramped up from zero, with the host's kit `buf_2` drivers, for the 12 ns ops |
| Accumulator full scale | at least 100 ns | 133 ns at `ff_hot` | `acc_block`, first cut |
| Accumulator write error | 20 ps a write (budget) | 0.45 to 1.5 ns at `ff_hot` | `acc_block`, first cut |
| `conditioner_distortion` (project row), worst of a 2 ns and a 12 ns pulse | within 10 ps | 0.53 ps `tt`, 0.39 ps `ss_cold`, -1.67 ps `ff_hot`, met | CI, `conditioner_block` |
| `ring_period` (project row), the cascoded ring of "Rebuilt blocks" | 6.4 to 10.8 ns | 7.74 ns `tt`, 7.55 ns `ss_cold`, 8.50 ns `ff_hot`, met | CI, `ring_cascode_block` |

The macro holds 1062 MOS devices of its own and 50 kit cells at the logic boundary, which add
240 more as extracted (counted from the `tt` netlist of `mac_one`).

Rebuilt blocks
--------------

The blocks below are the next cut of the time registers, the bias and the ring, built to the
cell rules of the plan (a dominant ramp at about 30 uA, cells armed and steered so that a start is
the same event as a resume, one leg for both accumulators, cascoded starvers of one length). They
run only in their block benches so far, because none of the time-register cells meets its block
rows yet, and the macro still uses the first cut. Every figure is from `signoff sim` of the named
bench on the schematic at reltol 1e-4. The accumulator and multiplicand benches run on a bench bias
of kit devices fed by the ideal 0.5 uA reference, the others on `bias_cascode_tree`.

| Block and figure | Budget | `tt` | `ss_cold` | `ff_hot` | Bench |
|---|---|---|---|---|---|
| `gated_ring_cascode` period (`ring_period` row) | 8 ns, -20 to +35 % | 7.74 ns | 7.55 ns | 8.50 ns | `ring_cascode_block` |
| `bias_cascode_tree` wake, every leg within 0.1 % | 1000 ns | 847 ns | not settled by 8.2 us (3.85 % off) | not settled by 8.2 us (0.128 % off) | `bias_block` |
| `bias_cascode_tree` static current with the reference | 2 uA | 1.81 uA | 1.80 uA | 2.79 uA | `bias_block` |
| `accumulator_ramp_line` full scale, 16 cells | 128 ns, -20 to +35 % | 139.3 ns | 126.3 ns (first attempt) | 147.5 ns (first attempt) | `acc_block` |
| Accumulator hold spread over 24 stops | 10 ps | 147 ps | 681 ps (first attempt) | 813 ps (first attempt) | `acc_block` |
| Accumulator hold, fixed part | 20 ps | +56 ps | -52 ps (first attempt) | -692 ps (first attempt) | `acc_block` |
| Accumulator droop, 10 us parked | 15 ps | -1846 ps (before the flush fix) | +8306 ps (first attempt) | +3303 ps (first attempt) | `acc_hold` |
| Accumulator write 30 ns after a 10 us parked hold | 10 ps | +438 ps (before the flush fix) | -9668 ps (first attempt) | +5429 ps (first attempt) | `acc_hold` |
| `multiplicand_skewed_line` full scale, 44 cells | 17.5 ns at `tt`, 14 ns at the fastest | 19.3 ns | not measured | 14.6 ns | `mult_block` |
| Skewed line, each lap after the first | 10 ps | 1.5 ps (8 ns) | band lost | 9.2 ps (2 ns) | `mult_block` |
| Skewed line, first pass of an 8 ns band | 10 ps | +47 ps | not measured | not measured | `mult_block` |
| Skewed line, band hold over four stops | 15 ps | 15 to 106 ps | not measured | not measured | `mult_block` |

The ring and the tree's wake at `tt` meet their budgets. The accumulator's `tt` figures come from
the cell as committed (its second attempt), and the corner figures from the first attempt, which
was not rerun. The first attempt's ramp cascodes fell into triode and dragged the shared cascode
gate line; the second keeps the bias charge of a write, a read and a flush near zero, so its reads
drift about 12 times less, but parking two starvers still throws `vbn` by about 4.7 mV, and its
figures move by 192 ps between reltol 1e-3 with `xtrtol` 7 and 1e-4 (`acc_convergence`, before
the flush fix). `doc/failures.rst`
has each block's failures and `signoff/pending` their rows.

How the benches run
-------------------

Each macro bench is a Python script that writes one ngspice deck around `$SIGNOFF_HEADER` and
`$SIGNOFF_NETLIST`. The deck runs two transients in one ngspice session, so the netlist is set up
once and both see the same mismatch sample. The first resets the macro and sends a `t2` pulse
alone, from which the bench script (called back with `--plan`) takes the first counted ring edge
and the period P and places every `t2` at the centre of its code bin. The second transient runs
the ops from the start. The op then measures its own ring edges and fails when they give another
code or put T2 more than 10 % of P off the centre. The calibration runs at the default tolerance,
because only the op's figures are timing figures.

CPU time
--------

At c1e43aa, one `mac_one` run (8 ns by code 4, `tt`) alone on one thread took 725 CPU-seconds: 70 s
to set up the netlist and 660 s for its two transients, which make 62,600 Newton iterations over
15,100 time points (10,600 accepted). Loading the devices took 497 s of that, 7.9 ms an iteration,
and factoring the matrix 72 s (`.option acct`, run by hand on the deck of a `signoff sim` run). The
setup is this long because ngspice expands every kit transistor with its own copy of the 48 binned
models of its subcircuit, about 1 MB an instance, and the setup grows faster than the number of
instances (1 s for 100 and 6 s for 400 in a deck of transistors alone). With ngspice's default of
one thread a core the same run took 972 CPU-seconds for 604 s of wall time, so the benches now set
`num_threads=1`, which leaves every figure as it was (the same iterations and the same `out` to the
femtosecond).

On the present circuit that run takes about 350 CPU-seconds (349 s at reltol 1e-4 in
`doc/convergence.rst`, "Multiplicand written as data"). In the CI run at c9a87bb the runs of the
spec check took about 284 CPU-minutes, summed from the first and last file times of each run's
folder, since every run is on one thread and eight ran at a time on eight cores: 162 for the 32
`mac_one` runs, 59 for the six `mac_pair` runs, 55 for the nine `mac_modes` runs, 7 for `mac_power`
and about 2 for the other benches. That is 1.6 times the plan's 180 CPU-minutes, and about 2.4
hours on a two-core machine, more than the two hours CI may take there. On this eight-core machine
`.ci/run` took about 38 minutes (it prints whole minutes rounded down, 37), 37.4 of them in the spec
check and 3 seconds in the planted faults' reruns, with no other run on the machine.

The budget of 3 CPU-minutes an op cannot be met by this circuit at reltol 1e-4. The
setup alone takes 70 s. An op spends about 55 clock cycles, and every clock edge costs about 24
accepted time points at trtol 1, which ngspice forces on a circuit with XSPICE devices, so the
clock alone costs about 160 CPU-seconds an op. The multiplicand laps take 4,700 more points at
code 4, about 25 a cell edge. Solver settings cannot close the gap:

| Setting of the op | `out` (ns) | CPU (s) |
|---|---|---|
| reltol 1e-4, trtol 1 (the benches' setting) | 30.639 | 725 |
| reltol 1e-4, `set xtrtol=7` | 29.211 | 437 |
| reltol 3e-5, `set xtrtol=7` | 30.628 | 612 |
| reltol 1e-4, `.option bypass=1` | no `out` pulse | 423 |

These are single-thread runs of the `mac_one` deck above, run alone or two at a time. The spread
comes from the cells, not from the solver (doc/convergence.rst, "Where the sensitivity comes
from"): the multiplicand band already differs by 0.5 ns between the tolerances, because the head
held after the write sits at a cell boundary, where the resume depends steeply on the stop position.
At reltol 1e-3 and `set xtrtol=7` the same run took 209 CPU-seconds with its setup, and an idle
clock edge costs 2 time points instead of 25, so an op near the budget needs cells whose figures
agree at those settings. That is the target of the rebuilt cells, held at block level first.

Planted faults
--------------

Two faults are planted in copies of the project by `signoff run`, and each must fail its row. In
`tests/faults/conditioner_pfet_length.patch` the edge conditioner's output pfet has its width
entered as its length, which makes every pulse about 1.2 ns short, so the `conditioner_distortion`
row on the conditioner's own bench misses (it reads -1230 ps at `tt` under the fault, `signoff sim`
of a patched copy, schematic). The fault reran `function_typical`, a whole op, until the
distortion row took its place; the faults now rerun in about a minute. In
`tests/faults/sequencer_gray_decode.patch` the sequencer decodes two ring edges as code 3 and
three as code 2, which `sequencer_bench` catches.

How to run
----------

On a fresh machine with the tools below, this builds the d_cosim library and a Python venv, runs
one MAC of 8 ns by code 4 at the typical corner and prints its figures (`error_pct` is the error
against T1 x k):

```
make mac
```

This runs the tests of the measurement code:

```
make test
```

`make mac-buffered` runs the same MAC with the host's 500 ohm sources replaced by kit `buf_2`
drivers fed with 100 ps edges, and `t2` 20 ns after `t1` (the bench parameter `buffered_host=1`).

`make convergence` reruns the solver study of that MAC at other tolerances and steps, and
`make sequencer-bench` runs the sequencer's Icarus testbench, whose stand-ins of the blocks are
behavioural shift registers and a ring of fixed period.

CI (`.ci/run`) runs `make test`, builds everything from source and then `signoff run` on every
configuration in `signoff/`.

The project needs ngspice 45 with KLU, Verilator, Icarus Verilog, g++, make, Python 3 with numpy, scipy,
matplotlib and pytest, the sky130A kit under `$PDK_ROOT`, and `signoff`, the sign-off command of
this workplace. Only a run whose last line is SIGNOFF PASS is signed off. Until then `signoff run`
ends in SIGNOFF OPEN, and what is not met yet is listed, with its reason, in `signoff/pending`.

Layout
------

| Path | Contents |
|---|---|
| `spice/` | The blocks and the top level, `sahmac.spice`. Its includes and its d_cosim library are named through `$ROOT`, which ngspice reads from the environment and stops without, so set `ROOT` to the project's root to run it by hand (`signoff` writes the root in for its runs) |
| `rtl/` | The sequencer and its d_cosim wrapper |
| `benches/` | Decks and command benches, with `blocks/` for the block benches |
| `sahmac/` | Measurement code (edge times, pulse widths, errors), the deck writer of the command benches and the convergence study |
| `signoff/` | Sign-off configuration, the locked limits and the pending list |
| `tests/` | pytest tests of the measurement code, their inputs in `tests/cases/`, planted faults in `tests/faults/`, the sequencer's Icarus testbench in `tests/logic/` |
| `doc/` | Design review table, the log of design failures, the solver convergence study and the crossing runs of the blocks |
