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

Results
-------

Every figure below comes from the schematic (no block is drawn yet). Figures marked CI come from
`signoff run signoff/sahmac.toml` in `.ci/run` on a clean clone at commit 6462b9f; the others from `signoff sim` of
the named block bench. `signoff/pending` lists every row that is not met and every part that is
not built yet.

| Row or figure | Limit | Figure | Run |
|---|---|---|---|
| `function_typical`: one MAC, 8 ns by code 4, `tt` | at most 5 % | 0.59 % (31.81 ns against 32 ns) | CI, `mac_one` |
| `function_corners`: 8 ns by code 4 | at most 8 % | 16.5 % at `ss_cold`; 27.4 % at `ff_hot`, where code 3 was counted | CI, `mac_one` |
| `single_mac`: 4 to 12 ns by codes 1 to 4, `tt` | at most 5 % | 0.6 to 7.1 %, worst 12 ns by code 3; 2 ns gives no `out` pulse | CI, `mac_one` |
| `mismatch`: 8 ns by code 4, 12 samples | sigma at most 2 % | 19.4 % | CI, `mac_one` |
| Analog power at 100 kOp/s (`power` needs the sequencer too) | at most 20 uW | 6.35 uW: 28.8 pJ an op and 1.93 uA idle | CI, `mac_power` at `tt` |
| `two_mac`, `cycle_time` | at most 8 %, at most 2 us | no figure: the second op of a pair loses its `t1` | CI, `mac_pair` |
| Standby, analog part, `ff_hot` (stretch) | at most 200 nA | 1316 nA | CI, `standby` |
| `wake` | at most 1000 ns | not settled 2 us after `pd` falls, at every corner | CI, `bias_wake` |
| `hold_droop` (project row), 10 us | within 15 ps | 316 ps `tt`, 365 ps `ss_cold`, 508 ps `ff_hot` | CI, `hold_droop` |
| `long_wait` (project row), 2 ns by code 1, `t2` 2 us after `t1`, `ff_hot` | at most 8 % | 24.2 % | CI, `mac_one` |
| `crossing_gap` (project row), 12 ns by code 4, ff, 1.62 V, 85 C | at most 8 % | 136 % | CI, `mac_one` |
| Multiplicand full scale | at least 13 ns | 11.8 ns at `ff_hot` | `mult_block` |
| Accumulator full scale | at least 100 ns | 133 ns at `ff_hot` | `acc_block` |
| Accumulator write error | 20 ps a write (budget) | 0.45 to 1.5 ns at `ff_hot` | `acc_block` |
| Ring period | 8 ns (budget) | 5.8 ns `tt`, 10.8 ns `ss_cold`, 3.6 ns `ff_hot` | `ring_block` |
| Conditioner pulse-width distortion | 10 ps (budget) | 0.5 ps at `tt` | `conditioner_block` |

The macro holds 1280 MOS devices outside the kit's own cells at the logic boundary (counted from
the `tt` netlist of `mac_one`).

CPU time, one thread a run, from the run folders of the first full CI run (wall time of each run
with eight runs at a time on an eight-core machine): `mac_one` about 4.6 minutes a run (32 runs,
147 minutes), `mac_pair` about 9 minutes (6 runs, 54 minutes), `mac_modes` about 5.6 minutes
(8 runs, 45 minutes), `mac_power` 6 minutes, and `bias_wake`, `hold_droop` and `standby` 5
minutes together. The last full CI run (`.ci/run` on a clean clone, commit 6462b9f) took 33
minutes of wall time and 222 CPU-minutes (user and system time). Both are over the plan's budgets
of 3 CPU-minutes an op and 180 CPU-minutes for all benches, and on a two-core machine the run
would need close to two hours. About 50 s of each run goes to reading and expanding the netlist.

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

CI (`.ci/run`) runs `make test`, builds everything from source and then `signoff run` on every
configuration in `signoff/`.

The project needs ngspice 45 with KLU, Verilator, g++, make, Python 3 with numpy, scipy,
matplotlib and pytest, the sky130A kit under `$PDK_ROOT`, and `signoff`, the sign-off command of
this workplace. Only a run whose last line is SIGNOFF PASS is signed off. Until then `signoff run`
ends in SIGNOFF OPEN, and what is not met yet is listed, with its reason, in `signoff/pending`.

Layout
------

| Path | Contents |
|---|---|
| `spice/` | The blocks and the top level, `sahmac.spice` |
| `rtl/` | The sequencer and its d_cosim wrapper |
| `benches/` | Decks and command benches, with `blocks/` for the block benches |
| `sahmac/` | Measurement code (edge times, pulse widths, errors) and the deck writer of the command benches |
| `signoff/` | Sign-off configuration, the locked limits and the pending list |
| `tests/` | pytest tests of the measurement code, their inputs in `tests/cases/`, planted faults in `tests/faults/` |
| `doc/` | Design review table and the log of design failures |
