* Multiplicand register: line, data select, enable gates and output buffer

.subckt multiplicand_register t1 write_open lap lap_req flush out vdd vddl vss vbn vbp

* enable logic
* The line runs whenever the register is open for a write, so t1 enters as data through the
* same select and first cell as every lap, and its head does not start a cell from rest.
* lap_req rises a few hundred picoseconds after out falls, before the OR gate's output can fall,
* so the laps run back to back without a stop.
Xenable write_open out lap_req flush vss vss vdd vdd e_logic sky130_fd_sc_hd__or4_1

* enable driver
* en_b goes through an always-on transmission gate so that it
* switches together with en, which has one more inverter.
Xd1n e1_b e_logic vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 as=0.145 ad=0.145 ps=1.58 pd=1.58
Xd1p e1_b e_logic vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
Xd2n en e1_b vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58
Xd2p en e1_b vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 as=1.16 ad=1.16 ps=8.58 pd=8.58
Xtgn e_logic vdd e1 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 as=0.145 ad=0.145 ps=1.58 pd=1.58
Xtgp e_logic vss e1 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
Xd3n en_b e1 vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 as=0.87 ad=0.87 ps=6.58 pd=6.58
Xd3p en_b e1 vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 as=1.74 ad=1.74 ps=12.58 pd=12.58

* data select
Xdata lap out write_open t1 vss vss vdd vdd d sky130_fd_sc_hd__a22o_1

Xline d en en_b far vddl vss vbn vbp multiplicand_line

* vbp decoupling, on vdd and not on vddl, so the line supply rising after pd does not kick it
Xdec_p vbp vdd sky130_fd_pr__cap_mim_m3_1 w=22 l=22

* output buffer
Xout far vss vss vdd vdd out sky130_fd_sc_hd__buf_2

.ends multiplicand_register
