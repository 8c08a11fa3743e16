* Multiplicand register: line, data select, enable gates, trigger flop and output buffer

.subckt multiplicand_register t1 write_open lap lap_req flush out vdd vddl vss vbn vbp

* enable logic
Xenable write_open t1 out trig flush vss vss vdd vdd e_logic sky130_fd_sc_hd__a2111o_1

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
Xdata lap out write_open vss vss vdd vdd d sky130_fd_sc_hd__a21o_1

* trigger flop, set by lap_req and cleared by the head at the far end
Xlapn lap vss vss vdd vdd lap_n sky130_fd_sc_hd__inv_1
Xclear out lap_n vss vss vdd vdd trig_reset_b sky130_fd_sc_hd__nor2_1
Xtrig lap_req vdd trig_reset_b vss vss vdd vdd trig sky130_fd_sc_hd__dfrtp_1

Xline d en en_b far vddl vss vbn vbp multiplicand_line

* vbp decoupling, on vdd and not on vddl, so the line supply rising after pd does not kick it
Xdec_p vbp vdd sky130_fd_pr__cap_mim_m3_1 w=22 l=22

* output buffer
Xout far vss vss vdd vdd out sky130_fd_sc_hd__buf_2

.ends multiplicand_register
