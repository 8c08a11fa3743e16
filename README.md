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

RESULTS_TABLE

How to run
----------

On a fresh machine with the tools below, this runs one MAC of 8 ns by code 4 at the typical corner
and prints its figures (`error_pct` is the error against T1 x k):

```
make mac
```

This runs the measurement tests, builds the d_cosim library and signs off every configuration in
`signoff/`, as CI does:

```
make test
```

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
