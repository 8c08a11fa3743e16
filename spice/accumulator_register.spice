* Accumulator register: line, enable gates, data latch, full detector and read gate

.subckt accumulator_register wr_a wr_a_en wr_b wr_b_en trig flush read full vdd vddl vss vbn vbp

* enable logic
Xwrite wr_a wr_a_en wr_b wr_b_en vss vss vdd vdd write sky130_fd_sc_hd__a22o_1
Xenable write trig flush vss vss vdd vdd e_logic sky130_fd_sc_hd__or3_1

* enable driver
* en_b goes through an always-on transmission gate so that it
* switches together with en, which has one more inverter.
Xd1n e1_b e_logic vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 as=0.145 ad=0.145 ps=1.58 pd=1.58
Xd1p e1_b e_logic vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
Xd2n en e1_b vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58
Xd2p en e1_b vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 as=1.16 ad=1.16 ps=8.58 pd=8.58
Xtgn e_logic vdd e1 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 as=0.145 ad=0.145 ps=1.58 pd=1.58
Xtgp e_logic vss e1 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
Xd3n en_b e1 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58
Xd3p en_b e1 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 as=1.16 ad=1.16 ps=8.58 pd=8.58

* data latch
* D stays low after a flush until en has fallen at the line, and the inverter adds
* margin, so the first cell is closed before the one arrives.
Xflush en flush_held flush vss vss vdd vdd flush_held sky130_fd_sc_hd__a21o_1
Xdata flush_held vss vss vdd vdd d sky130_fd_sc_hd__inv_1

Xline d en en_b far vddl vss vbn vbp accumulator_line

* full flag and read gate
Xfull far vss vss vdd vdd full sky130_fd_sc_hd__buf_2
Xread full trig vss vss vdd vdd read sky130_fd_sc_hd__and2b_1

.ends accumulator_register
