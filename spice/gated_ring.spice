* gated_ring: five current-starved stages, the first a NAND gated by en

.subckt gated_ring en out vddl vss vbn vbp
* ring
* Each starved stage drives a plain inverter, so the next stage switches on at once and its
* delay is the ramp of one node at the starved current. Five starved stages and four plain
* inverters make nine inversions.
xstage0 en x4 x0 vddl vss vbn vbp gated_ring_nand
xsharp0 x0 y0 vddl vss gated_ring_sharp
xstage1 y0 x1 vddl vss vbn vbp gated_ring_inv
xsharp1 x1 y1 vddl vss gated_ring_sharp
xstage2 y1 x2 vddl vss vbn vbp gated_ring_inv
xsharp2 x2 y2 vddl vss gated_ring_sharp
xstage3 y2 x3 vddl vss vbn vbp gated_ring_inv
xsharp3 x3 y3 vddl vss gated_ring_sharp
xstage4 y3 x4 vddl vss vbn vbp gated_ring_inv

* tap on y0, with a matching dummy on every other plain inverter
xtap0 y0 tap1 vddl vss gated_ring_tap
xtap1 y1 dummy1 vddl vss gated_ring_tap
xtap2 y2 dummy2 vddl vss gated_ring_tap
xtap3 y3 dummy3 vddl vss gated_ring_tap

* output buffer, out rises when x0 falls
xbufp out tap1 vddl vddl sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 as=0.49 ad=0.49 ps=3.94 pd=3.94    $ drives a kit inverter and wire
xbufn out tap1 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 as=0.24 ad=0.24 ps=2.26 pd=2.26
cout_wire out vss 2f    $ estimated wire load to the sequencer
.ends gated_ring

* starved inverter stage
.subckt gated_ring_inv in out vddl vss vbn vbp
xstarvep sp vbp vddl vddl sky130_fd_pr__pfet_01v8 w=4.8 l=0.5 as=1.39 ad=0.70 ps=10.18 pd=5.09    $ rise current near the fall's, period 5.8 ns at tt
xswp out in sp vddl sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.24 ad=0.24 ps=2.26 pd=2.26
xswn out in sn vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42
xstarven sn vbn vss vss sky130_fd_pr__nfet_01v8 w=8 l=1 as=2.32 ad=1.16 ps=16.58 pd=8.29    $ eight unit devices, about 4 uA
xload out vss sky130_fd_pr__cap_mim_m3_1 w=1 l=1    $ linear part of the stage load
.ends gated_ring_inv

* starved NAND stage, en low holds out high
.subckt gated_ring_nand en in out vddl vss vbn vbp
xstarvep sp vbp vddl vddl sky130_fd_pr__pfet_01v8 w=4.8 l=0.5 as=1.39 ad=0.70 ps=10.18 pd=5.09    $ rise current near the fall's, period 5.8 ns at tt
xswpe out en sp vddl sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.24 ad=0.24 ps=2.26 pd=2.26
xswpi out in sp vddl sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.24 ad=0.24 ps=2.26 pd=2.26
xswni out in mid vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 as=0.24 ad=0.24 ps=2.26 pd=2.26
xswne mid en sn vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 as=0.24 ad=0.24 ps=2.26 pd=2.26
xstarven sn vbn vss vss sky130_fd_pr__nfet_01v8 w=8 l=1 as=2.32 ad=1.16 ps=16.58 pd=8.29    $ eight unit devices, about 4 uA
xload out vss sky130_fd_pr__cap_mim_m3_1 w=1 l=1    $ linear part of the stage load
.ends gated_ring_nand

* plain inverter between starved stages
.subckt gated_ring_sharp in out vddl vss
xp out in vddl vddl sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.24 ad=0.24 ps=2.26 pd=2.26
xn out in vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42
.ends gated_ring_sharp

* tap inverter, minimum size to load the ring lightly
.subckt gated_ring_tap in out vddl vss
xp out in vddl vddl sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42
xn out in vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42
.ends gated_ring_tap
