* Accumulator ramp register: line, enable gates and driver, data latch, flush, full detector and read gate

.subckt accumulator_ramp_register wr_a wr_a_en wr_b wr_b_en trig flush arm park read full vdd vddl vss vbn vcn

* enable logic
Xwrite wr_a wr_a_en wr_b wr_b_en vss vss vdd vdd write sky130_fd_sc_hd__a22o_1
Xenable write trig flush vss vss vdd vdd e_raw sky130_fd_sc_hd__or3_1

* enable mirror
* The enable gates fall about 0.18 ns slower than they rise, which lengthens every enable pulse
* and so adds to every hold. The enable passes a second or3 inverted, so each edge sees one slow
* and one fast transition. With an inv_2 at the output the fixed hold error on a five-cell line
* with ideal bias at tt is -12 ps, against +164 ps without the mirror.
Xmirror_in e_raw vss vss vdd vdd e_raw_b sky130_fd_sc_hd__inv_1
Xmirror_enable e_raw_b vss vss vss vss vdd vdd e_mirror sky130_fd_sc_hd__or3_1
Xmirror_out e_mirror vss vss vdd vdd e_logic sky130_fd_sc_hd__inv_2

* enable driver
* en has four inverters and en_b a transmission gate and three, so the two cross together.
Xe1n e1 e_logic vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
Xe1p e1 e_logic vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58
Xe2n e2 e1 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58
Xe2p e2 e1 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 as=1.16 ad=1.16 ps=8.58 pd=8.58
Xe3n e3 e2 vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 as=1.45 ad=1.45 ps=10.58 pd=10.58
Xe3p e3 e2 vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15 as=2.9 ad=2.9 ps=20.58 pd=20.58
Xe4n en e3 vss vss sky130_fd_pr__nfet_01v8 w=16 l=0.15 as=4.64 ad=4.64 ps=32.58 pd=32.58    $ about 1 pF of switch gates
Xe4p en e3 vdd vdd sky130_fd_pr__pfet_01v8 w=32 l=0.15 as=9.28 ad=9.28 ps=64.58 pd=64.58
Xtgn e_logic vdd f0 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
Xtgp e_logic vss f0 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58
Xf1n f1 f0 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58
Xf1p f1 f0 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 as=1.16 ad=1.16 ps=8.58 pd=8.58
Xf2n f2 f1 vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 as=1.45 ad=1.45 ps=10.58 pd=10.58
Xf2p f2 f1 vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15 as=2.9 ad=2.9 ps=20.58 pd=20.58
Xf3n en_b f2 vss vss sky130_fd_pr__nfet_01v8 w=16 l=0.15 as=4.64 ad=4.64 ps=32.58 pd=32.58
Xf3p en_b f2 vdd vdd sky130_fd_pr__pfet_01v8 w=32 l=0.15 as=9.28 ad=9.28 ps=64.58 pd=64.58

* kick driver
* kick is the NOR of the enable and of e2, so it rises a stage after en falls and falls a
* stage before en rises.
Xk0a k0 e_logic vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58
Xk0b k0 e2 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58
Xk0c k0 e2 k0_mid vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 as=1.16 ad=1.16 ps=8.58 pd=8.58
Xk0d k0_mid e_logic vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 as=1.16 ad=1.16 ps=8.58 pd=8.58
Xk1n k1 k0 vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 as=0.87 ad=0.87 ps=6.58 pd=6.58
Xk1p k1 k0 vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 as=1.74 ad=1.74 ps=12.58 pd=12.58
Xk2n kick k1 vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 as=2.32 ad=2.32 ps=16.58 pd=16.58
Xk2p kick k1 vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=0.15 as=4.64 ad=4.64 ps=32.58 pd=32.58

* data latch and flush
* D stays low after a flush until en has fallen at the line, so the first cell is closed
* before the one arrives. The flush pull-ups are driven from the same latch, a rail level
* through every hold.
Xflush en flush_held flush vss vss vdd vdd flush_held sky130_fd_sc_hd__a21o_1
Xdata flush_held vss vss vdd vdd d sky130_fd_sc_hd__inv_2
Xdata_b d vss vss vdd vdd d_b sky130_fd_sc_hd__inv_1
Xflush_b flush_held vss vss vdd vdd flush_b sky130_fd_sc_hd__inv_2

* dump enable
Xlive park arm vss vss vdd vdd live_b sky130_fd_sc_hd__or2b_1

Xline d d_b far en en_b kick live_b flush_b vddl vss vbn vcn accumulator_ramp_line

* full flag and read gate
Xfull far vss vss vdd vdd full sky130_fd_sc_hd__buf_2
Xread full trig vss vss vdd vdd read sky130_fd_sc_hd__and2b_1

.ends accumulator_ramp_register
