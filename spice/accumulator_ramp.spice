* Accumulator ramp line: 16 armed and steered ramp cells on vddl

* The starver always runs. Its current is steered by "in" between the arming dump and the
* steer node, and by en between the ramp and the hold dump, so a start and a resume are the
* same event and en reaches the steer only through the line's own driver. Every path from the
* starver drain to a cascode source is the same stack of three switches, so the drain sits at
* its running level whichever path conducts.
*
* The starver gates and the cascode gates hang on lines of about 5 pF that recover over
* microseconds, and a full scale moves by about 1.4 % for each mV on vbn. Every cell therefore
* keeps the gate charge on both lines constant: exactly two starvers run at any time outside a
* park (a hand-over arms one cell as it cuts another), no cascode is ever cut from its drain,
* and a mirror device takes back the channel that the ramp cascode forms once its ramp is low.
.subckt accumulator_ramp_cell in in_b prev_b out out_b en en_b kick live_b flush_b vddl vss vbn vcn

* starver and steering
Xstarve drain vbn vss vss sky130_fd_pr__nfet_01v8 w=30 l=1 as=8.7 ad=8.7 ps=60.58 pd=60.58    $ 60 units, 30 uA
Xrun drain en run_mid vss sky130_fd_pr__nfet_01v8 w=4 l=1 as=1.16 ad=1.16 ps=8.58 pd=8.58    $ long, with the data switch the leak path of a held ramp
Xrun_dummy run_mid en_b run_mid vss sky130_fd_pr__nfet_01v8 w=2 l=1 as=0.58 ad=0.58 ps=4.58 pd=4.58    $ half size, takes back the channel charge of the run switch
Xdata run_mid in run_join vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 as=1.16 ad=1.16 ps=8.58 pd=8.58
Xrun_cut run_join run_ok run_source vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 as=1.16 ad=1.16 ps=8.58 pd=8.58    $ stops the starver as the cell switches, in step with the next arm
Xcascode ramp vcn run_source vss sky130_fd_pr__nfet_01v8 w=30 l=0.5 as=8.7 ad=8.7 ps=60.58 pd=60.58    $ 60 cascode units

* cascode kick
* While the line holds, kick lifts the cascode source of the running cell well past the level
* at which the cascode cuts off, so the cut takes no charge from the ramp, and at the resume it
* returns the node to its running level, so the restart takes none from the starver. Kick rises
* after en has fallen and falls before en rises, so no kick charge passes the run switch. The
* nfet pass gives the plate about 1.2 V of the kick.
Xkick kick_plate run_source sky130_fd_pr__cap_mim_m3_1 w=4 l=4
Xkick_in kick in kick_mid vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58    $ only the running cell is kicked
Xkick_run kick_mid out_b kick_plate vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
Xkick_idle kick_plate in_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42
Xkick_done kick_plate out vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42

* hold dump, a copy of the ramp path
* The data switch sits next to the cascode, so a cell that has not started keeps its cascode
* source floating through every hold and its ramp is never touched.
Xhold drain en_b hold_mid vss sky130_fd_pr__nfet_01v8 w=4 l=1 as=1.16 ad=1.16 ps=8.58 pd=8.58
Xhold_dummy hold_mid en hold_mid vss sky130_fd_pr__nfet_01v8 w=2 l=1 as=0.58 ad=0.58 ps=4.58 pd=4.58
Xdata_hold hold_mid in dump_join vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 as=1.16 ad=1.16 ps=8.58 pd=8.58

* arming dump, the same stack
Xidle1 drain in_b idle vss sky130_fd_pr__nfet_01v8 w=4 l=1 as=1.16 ad=1.16 ps=8.58 pd=8.58
Xidle2 idle in_b dump_join vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 as=1.16 ad=1.16 ps=8.58 pd=8.58

* dump cascode and its cut
* The dump is open only from the start of the cell before until this cell has switched, and
* never while the line is parked or flushed. The cut sits under the cascode, whose drain stays on vddl: a
* cascode cut from its drain falls into triode and takes about 40 fC from vcn.
Xdump vddl vcn dump_source vss sky130_fd_pr__nfet_01v8 w=30 l=0.5 as=8.7 ad=8.7 ps=60.58 pd=60.58
Xcut dump_join dump_on dump_source vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 as=1.16 ad=1.16 ps=8.58 pd=8.58
Xdone dump_on out cut_a vddl sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
Xarm cut_a prev_b cut_b vddl sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
Xlive cut_b live_b cut_c vddl sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
Xflushing cut_c flushing vddl vddl sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
Xdone_n dump_on out vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42
Xarm_n dump_on prev_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42
Xlive_n dump_on live_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42
Xflushing_n dump_on flushing vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42

* run enable
* The run path is cut once the cell has switched and through a flush. Without the flush term,
* the cells' inputs and outputs fall at different times as the ramps are pulled up, every starver
* runs for a moment, and vbn is left about 1.8 mV high until the first cells re-arm.
Xfl_p flushing flush_b vddl vddl sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42
Xfl_n flushing flush_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42
Xrun_ok_p1 run_ok out run_ok_mid vddl sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
Xrun_ok_p2 run_ok_mid flushing vddl vddl sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
Xrun_ok_n1 run_ok out vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42
Xrun_ok_n2 run_ok flushing vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42

* cascode mirror
* A copy of the ramp cascode whose drain falls as the ramp falls and rises as this cell
* switches, so its channel empties while the ramp cascode's fills. Its source floats like the
* ramp cascode's before a start.
Xmirror mirror vcn mirror_source vss sky130_fd_pr__nfet_01v8 w=30 l=0.5 as=8.7 ad=8.7 ps=60.58 pd=60.58
Xmirror_p mirror out_b vddl vddl sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
Xmirror_n mirror out_b vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 as=0.145 ad=0.145 ps=1.58 pd=1.58

* ramp
Xtiming ramp vss sky130_fd_pr__cap_mim_m3_1 w=8.1 l=8.1    $ 8 ns with the cascode drain and the detector gate
Xflush1 ramp flush_b flush_mid vddl sky130_fd_pr__pfet_01v8 w=6 l=0.5 as=1.74 ad=1.74 ps=12.58 pd=12.58    $ stacked long pair, the held ramp leaks through it; wins over the starver while a flush runs
Xflush2 flush_mid flush_b vddl vddl sky130_fd_pr__pfet_01v8 w=6 l=0.5 as=1.74 ad=1.74 ps=12.58 pd=12.58

* finish
* Once the starver is cut, a weak pull-down gated by en takes the ramp well below the trip
* point, so the detector draws no crowbar current.
Xfinish1 ramp out finish vss sky130_fd_pr__nfet_01v8 w=0.5 l=1 as=0.145 ad=0.145 ps=1.58 pd=1.58
Xfinish2 finish en vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=1 as=0.145 ad=0.145 ps=1.58 pd=1.58

* detector
* A ratioed inverter on the ramp: the long nfet sets the trip point near one threshold, which
* keeps the gain at the slow cold corner, and the pfet is already well on there.
Xsense_n detect ramp sense_source vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.5 as=0.725 ad=0.725 ps=5.58 pd=5.58    $ sigma_Vm 3.0 mV
Xsense_ne sense_source en vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
Xsense_p detect ramp sense_top vddl sky130_fd_pr__pfet_01v8 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58    $ about 20 uA at the trip point
Xsense_pe sense_top en_b sense_live vddl sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
Xsense_live sense_live live_b vddl vddl sky130_fd_pr__pfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58

* gated restoring inverters
Xr1p latch detect r1p vddl sky130_fd_pr__pfet_01v8 w=0.42 l=0.3 as=0.122 ad=0.122 ps=1.42 pd=1.42    $ weak, so the stage trips low and the latch closes early
Xr1pe r1p en_b vddl vddl sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42
Xr1n latch detect r1n vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58
Xr1ne r1n en vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58
Xr2p out latch r2p vddl sky130_fd_pr__pfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58
Xr2pe r2p en_b vddl vddl sky130_fd_pr__pfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58
Xr2n out latch r2n vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
Xr2ne r2n en vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
Xr3p out_b out r3p vddl sky130_fd_pr__pfet_01v8 w=3 l=0.15 as=0.87 ad=0.87 ps=6.58 pd=6.58
Xr3pe r3p en_b vddl vddl sky130_fd_pr__pfet_01v8 w=3 l=0.15 as=0.87 ad=0.87 ps=6.58 pd=6.58
Xr3n out_b out r3n vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 as=0.435 ad=0.435 ps=3.58 pd=3.58
Xr3ne r3n en vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 as=0.435 ad=0.435 ps=3.58 pd=3.58

.ends accumulator_ramp_cell

* Line end dump
* A starver and dump like a cell's. Two of them keep two starvers running after the last cell
* has switched, and through the flush until the first two cells re-arm.
.subckt accumulator_ramp_end prev_b d live_b vddl vss vbn vcn
Xstarve drain vbn vss vss sky130_fd_pr__nfet_01v8 w=30 l=1 as=8.7 ad=8.7 ps=60.58 pd=60.58
Xpath1 drain on mid1 vss sky130_fd_pr__nfet_01v8 w=4 l=1 as=1.16 ad=1.16 ps=8.58 pd=8.58
Xpath2 mid1 vddl mid2 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 as=1.16 ad=1.16 ps=8.58 pd=8.58
Xpath3 mid2 vddl dump_source vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 as=1.16 ad=1.16 ps=8.58 pd=8.58
Xdump vddl vcn dump_source vss sky130_fd_pr__nfet_01v8 w=30 l=0.5 as=8.7 ad=8.7 ps=60.58 pd=60.58

* on = (prev or not d) and live
Xon_p1 on prev_b on_mid vddl sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
Xon_p2 on d on_mid vddl sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
Xon_p3 on_mid live_b vddl vddl sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
Xon_n1 on prev_b on_low vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42
Xon_n2 on_low d vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42
Xon_n3 on live_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42
.ends accumulator_ramp_end

* Line of 16 cells. The bias lines carry their own decoupling, because every enable edge
* and every start kicks them through the gates of all 16 cells.
.subckt accumulator_ramp_line d d_b far en en_b kick live_b flush_b vddl vss vbn vcn
Xc1 d d_b vss x1 x1_b en en_b kick live_b flush_b vddl vss vbn vcn accumulator_ramp_cell
Xc2 x1 x1_b d_b x2 x2_b en en_b kick live_b flush_b vddl vss vbn vcn accumulator_ramp_cell
Xc3 x2 x2_b x1_b x3 x3_b en en_b kick live_b flush_b vddl vss vbn vcn accumulator_ramp_cell
Xc4 x3 x3_b x2_b x4 x4_b en en_b kick live_b flush_b vddl vss vbn vcn accumulator_ramp_cell
Xc5 x4 x4_b x3_b x5 x5_b en en_b kick live_b flush_b vddl vss vbn vcn accumulator_ramp_cell
Xc6 x5 x5_b x4_b x6 x6_b en en_b kick live_b flush_b vddl vss vbn vcn accumulator_ramp_cell
Xc7 x6 x6_b x5_b x7 x7_b en en_b kick live_b flush_b vddl vss vbn vcn accumulator_ramp_cell
Xc8 x7 x7_b x6_b x8 x8_b en en_b kick live_b flush_b vddl vss vbn vcn accumulator_ramp_cell
Xc9 x8 x8_b x7_b x9 x9_b en en_b kick live_b flush_b vddl vss vbn vcn accumulator_ramp_cell
Xc10 x9 x9_b x8_b x10 x10_b en en_b kick live_b flush_b vddl vss vbn vcn accumulator_ramp_cell
Xc11 x10 x10_b x9_b x11 x11_b en en_b kick live_b flush_b vddl vss vbn vcn accumulator_ramp_cell
Xc12 x11 x11_b x10_b x12 x12_b en en_b kick live_b flush_b vddl vss vbn vcn accumulator_ramp_cell
Xc13 x12 x12_b x11_b x13 x13_b en en_b kick live_b flush_b vddl vss vbn vcn accumulator_ramp_cell
Xc14 x13 x13_b x12_b x14 x14_b en en_b kick live_b flush_b vddl vss vbn vcn accumulator_ramp_cell
Xc15 x14 x14_b x13_b x15 x15_b en en_b kick live_b flush_b vddl vss vbn vcn accumulator_ramp_cell
Xc16 x15 x15_b x14_b far x16_b en en_b kick live_b flush_b vddl vss vbn vcn accumulator_ramp_cell
Xend1 x15_b d live_b vddl vss vbn vcn accumulator_ramp_end
Xend2 x16_b d live_b vddl vss vbn vcn accumulator_ramp_end

* decoupling
Xdecouple_bn vbn vss sky130_fd_pr__cap_mim_m3_1 w=50 l=50    $ 5 pF
Xdecouple_cn vcn vss sky130_fd_pr__cap_mim_m3_1 w=50 l=50

* estimated wire loads
Cen en vss 40f
Cen_b en_b vss 40f
Ckick kick vss 40f
Cflush_b flush_b vss 40f
Clive_b live_b vss 40f
.ends accumulator_ramp_line
