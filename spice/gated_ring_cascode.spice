* gated_ring_cascode: five stages that steer a cascoded nfet current into a ramp, the first gated by en

.subckt gated_ring_cascode en out vddl vss vbn vcn vbp vcp
* The rising edge of every ramp is a reset, so the period is set by five falling ramps at the
* nfet current alone. vbp and vcp are kept at the pins so every leg has the same four lines, and are not used.

* arming
* The dumps are cut while en is low, and each starver's source node then collapses. It takes
* about 1 ns to recover through the dump, so stage 0 starts only after en_late. Without the delay
* the first period came out 9 % short.
xen_inv en en_n vddl vss gated_ring_cascode_inv_min
xarm1 en_n arm1 vddl vss gated_ring_cascode_inv_slow
xarm2 arm1 arm2 vddl vss gated_ring_cascode_inv_slow
xarm3 arm2 en_late vddl vss gated_ring_cascode_inv_slow
xdump_header dump en_n vddl vddl sky130_fd_pr__pfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58

* stage 0 control, en low holds c0 high
xgate_p1 c0 en_late vddl vddl sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.24 ad=0.24 ps=2.26 pd=2.26
xgate_p2 c0 a4 vddl vddl sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.24 ad=0.24 ps=2.26 pd=2.26
xgate_n1 c0 a4 gate_mid vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 as=0.24 ad=0.24 ps=2.26 pd=2.26
xgate_n2 gate_mid en_late vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 as=0.24 ad=0.24 ps=2.26 pd=2.26
xgate_inv c0 c0_n vddl vss gated_ring_cascode_inv_min

* ring
* Each stage and its restoring pair invert once in all, and the gate adds the odd inversion.
xstage0 c0 c0_n r0 dump vddl vss vbn vcn gated_ring_cascode_stage
xrestore0 r0 a0 b0 vddl vss gated_ring_cascode_restore
xstage1 b0 a0 r1 dump vddl vss vbn vcn gated_ring_cascode_stage
xrestore1 r1 a1 b1 vddl vss gated_ring_cascode_restore
xstage2 b1 a1 r2 dump vddl vss vbn vcn gated_ring_cascode_stage
xrestore2 r2 a2 b2 vddl vss gated_ring_cascode_restore
xstage3 b2 a2 r3 dump vddl vss vbn vcn gated_ring_cascode_stage
xrestore3 r3 a3 b3 vddl vss gated_ring_cascode_restore
xstage4 b3 a3 r4 dump vddl vss vbn vcn gated_ring_cascode_stage
xrestore4 r4 a4 b4 vddl vss gated_ring_cascode_restore

* tap on b0, with a matching dummy on every other restored output
xtap0 b0 tap vddl vss gated_ring_cascode_inv_min
xtap1 b1 dummy1 vddl vss gated_ring_cascode_inv_min
xtap2 b2 dummy2 vddl vss gated_ring_cascode_inv_min
xtap3 b3 dummy3 vddl vss gated_ring_cascode_inv_min
xtap4 b4 dummy4 vddl vss gated_ring_cascode_inv_min

* output buffer, out rises with r0
xbufp out tap vddl vddl sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 as=0.49 ad=0.49 ps=3.94 pd=3.94    $ drives a kit inverter and wire
xbufn out tap vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 as=0.24 ad=0.24 ps=2.26 pd=2.26
cout_wire out vss 2f    $ estimated wire load to the sequencer
.ends gated_ring_cascode

* starved stage
* c high steers the current from the dump into the ramp, which falls from vddl. c low resets the
* ramp and steers the current back into the dump, so the steer node starts every fall at vddl,
* level with the ramp, and no charge is shared when the switch closes.
.subckt gated_ring_cascode_stage c c_n ramp dump vddl vss vbn vcn
xstarve starve vbn vss vss sky130_fd_pr__nfet_01v8 w=14 l=1 as=4.06 ad=4.06 ps=28.58 pd=28.58    $ 28 units, 14 uA, 0.9 mV, 1.4 % a stage
xcas steer vcn starve vss sky130_fd_pr__nfet_01v8 w=14 l=0.5 as=4.06 ad=4.06 ps=28.58 pd=28.58
xsteer_n ramp c steer vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42
xsteer_p ramp c_n steer vddl sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42
xdump steer c dump vddl sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.24 ad=0.24 ps=2.26 pd=2.26    $ recovers the starver's source within a reset
xreset ramp c vddl vddl sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.24 ad=0.24 ps=2.26 pd=2.26
xramp ramp vss sky130_fd_pr__cap_mim_m3_1 w=1 l=1    $ sets the period near 8 ns at tt
.ends gated_ring_cascode_stage

* restoring pair
.subckt gated_ring_cascode_restore ramp a b vddl vss
xap a ramp vddl vddl sky130_fd_pr__pfet_01v8 w=1.68 l=0.3 as=0.49 ad=0.49 ps=3.94 pd=3.94    $ sigma_Vm about 5 mV
xan a ramp vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.3 as=0.24 ad=0.24 ps=2.26 pd=2.26
xbp b a vddl vddl sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.24 ad=0.24 ps=2.26 pd=2.26
xbn b a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42
.ends gated_ring_cascode_restore

.subckt gated_ring_cascode_inv_min in out vddl vss
xp out in vddl vddl sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42
xn out in vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42
.ends gated_ring_cascode_inv_min

* long-channel inverter of the arming delay
.subckt gated_ring_cascode_inv_slow in out vddl vss
xp out in vddl vddl sky130_fd_pr__pfet_01v8 w=0.42 l=1 as=0.12 ad=0.12 ps=1.42 pd=1.42
xn out in vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 as=0.12 ad=0.12 ps=1.42 pd=1.42
.ends gated_ring_cascode_inv_slow
