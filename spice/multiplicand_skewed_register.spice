* Multiplicand register on the skewed line: data select, enable, trigger flop and output buffer

.subckt multiplicand_register_logic t1 write_open lap lap_req laps_remain flush out d d_b far far_b en en_b vdd vss

* enable
Xenable_any write_open trig laps_remain flush vss vss vdd vdd e_any sky130_fd_sc_hd__or4_1
Xenable e_any out vss vss vdd vdd e_logic sky130_fd_sc_hd__or2_1

* enable driver
* en_b is en inverted once more. A fixed skew between the two shows up at a stop and again at
* the resume with the opposite sign, so it cancels on a held edge.
Xdrive1n e1_b e_logic vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
Xdrive1p e1_b e_logic vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58
Xdrive2n en e1_b vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 as=1.74 ad=1.74 ps=12.58 pd=12.58    $ 0.5 pF of stop and latch gates
Xdrive2p en e1_b vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=0.15 nf=4 as=1.74 ad=1.74 ps=13.16 pd=13.16
Xdrive3n en_b en vss vss sky130_fd_pr__nfet_01v8 w=12 l=0.15 as=3.48 ad=3.48 ps=24.58 pd=24.58    $ 1 pF of precharge and latch pfet gates
Xdrive3p en_b en vdd vdd sky130_fd_pr__pfet_01v8 w=24 l=0.15 nf=8 as=3.48 ad=3.48 ps=25.16 pd=25.16

* data select
* The line takes both senses of the band and times the head on d rising and the tail on d_b
* rising, so the loop feeds far and far_b back through two identical paths.
Xt1_inv t1 vss vss vdd vdd t1_b sky130_fd_sc_hd__inv_1
Xt1_buf t1_b vss vss vdd vdd t1_d sky130_fd_sc_hd__inv_1
Xt1_dummy t1_b vss vss vdd vdd t1_dummy sky130_fd_sc_hd__inv_1
Xselect write_open t1_d lap far vss vss vss vdd vdd select sky130_fd_sc_hd__a221o_1
Xselect_b write_open t1_b lap far_b flush vss vss vdd vdd select_b sky130_fd_sc_hd__a221o_1    $ a flush shifts in zeros

* data after the enable driver, so the enable outlasts the data at the first cell
Xdata select en vss vss vdd vdd d sky130_fd_sc_hd__and2_1
Xdata_b select_b en vss vss vdd vdd d_b sky130_fd_sc_hd__and2_1

* trigger flop, set by lap_req and cleared by the head at the far end
Xlap_inv lap vss vss vdd vdd lap_n sky130_fd_sc_hd__inv_1
Xclear out lap_n vss vss vdd vdd trig_reset_b sky130_fd_sc_hd__nor2_1
Xtrig lap_req vdd trig_reset_b vss vss vdd vdd trig sky130_fd_sc_hd__dfrtp_1

* output buffer
Xout far vss vss vdd vdd out sky130_fd_sc_hd__buf_2
Xout_dummy far_b vss vss vdd vdd out_dummy sky130_fd_sc_hd__buf_2
.ends multiplicand_register_logic

.subckt multiplicand_skewed_register t1 write_open lap lap_req laps_remain flush out vdd vddl vss vbn vcn
Xlogic t1 write_open lap lap_req laps_remain flush out d d_b far far_b en en_b vdd vss multiplicand_register_logic
Xline d d_b far far_b en en_b vddl vss vbn vcn multiplicand_skewed_line
.ends multiplicand_skewed_register

.subckt multiplicand_plain_register t1 write_open lap lap_req laps_remain flush out vdd vddl vss vbn vcn
Xlogic t1 write_open lap lap_req laps_remain flush out d d_b far far_b en en_b vdd vss multiplicand_register_logic
Xline d d_b far far_b en en_b vddl vss vbn vcn multiplicand_plain_line
.ends multiplicand_plain_register
