* gated_ring_cascode: five cascoded current-starved stages, the first a NAND gated by en

.subckt gated_ring_cascode en out vddl vss vbn vcn vbp vcp
* ring
* Each starved stage drives a plain inverter, so the next stage switches on at once and its
* delay is the ramp of one node at the starved current. Five starved stages and four plain
* inverters make nine inversions.
xstage0 en x4 x0 vddl vss vbn vcn vbp vcp gated_ring_cascode_nand
xsharp0 x0 y0 vddl vss gated_ring_cascode_sharp
xstage1 y0 x1 vddl vss vbn vcn vbp vcp gated_ring_cascode_inv
xsharp1 x1 y1 vddl vss gated_ring_cascode_sharp
xstage2 y1 x2 vddl vss vbn vcn vbp vcp gated_ring_cascode_inv
xsharp2 x2 y2 vddl vss gated_ring_cascode_sharp
xstage3 y2 x3 vddl vss vbn vcn vbp vcp gated_ring_cascode_inv
xsharp3 x3 y3 vddl vss gated_ring_cascode_sharp
xstage4 y3 x4 vddl vss vbn vcn vbp vcp gated_ring_cascode_inv

* tap on y0, with a matching dummy on every other plain inverter
xtap0 y0 tap1 vddl vss gated_ring_cascode_tap
xtap1 y1 dummy1 vddl vss gated_ring_cascode_tap
xtap2 y2 dummy2 vddl vss gated_ring_cascode_tap
xtap3 y3 dummy3 vddl vss gated_ring_cascode_tap

* output buffer, out rises when x0 falls
xbufp out tap1 vddl vddl sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 as=0.49 ad=0.49 ps=3.94 pd=3.94    $ drives a kit inverter and wire
xbufn out tap1 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 as=0.24 ad=0.24 ps=2.26 pd=2.26
cout_wire out vss 2f    $ estimated wire load to the sequencer
.ends gated_ring_cascode

* starved inverter stage
.subckt gated_ring_cascode_inv in out vddl vss vbn vcn vbp vcp
xstarvep sp vbp vddl vddl sky130_fd_pr__pfet_01v8 w=12 l=1 as=3.48 ad=1.74 ps=24.58 pd=12.29    $ eight units, 4 uA, 1.7 mV
xcasp cp vcp sp vddl sky130_fd_pr__pfet_01v8 w=12 l=0.5 as=1.74 ad=1.74 ps=12.29 pd=12.29
xswp out in cp vddl sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.24 ad=0.24 ps=2.26 pd=2.26
xswn out in cn vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42
xcasn cn vcn sn vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 as=0.58 ad=0.58 ps=4.29 pd=4.29
xstarven sn vbn vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 as=1.16 ad=0.58 ps=8.58 pd=4.29    $ eight units, 4 uA, 1.7 mV
xload out vss sky130_fd_pr__cap_mim_m3_1 w=2.2 l=2.2    $ sets the period near 8 ns at tt
.ends gated_ring_cascode_inv

* starved NAND stage, en low holds out high
.subckt gated_ring_cascode_nand en in out vddl vss vbn vcn vbp vcp
xstarvep sp vbp vddl vddl sky130_fd_pr__pfet_01v8 w=12 l=1 as=3.48 ad=1.74 ps=24.58 pd=12.29    $ eight units, 4 uA, 1.7 mV
xcasp cp vcp sp vddl sky130_fd_pr__pfet_01v8 w=12 l=0.5 as=1.74 ad=1.74 ps=12.29 pd=12.29
xswpe out en cp vddl sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.24 ad=0.24 ps=2.26 pd=2.26
xswpi out in cp vddl sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.24 ad=0.24 ps=2.26 pd=2.26
xswni out in mid vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 as=0.24 ad=0.24 ps=2.26 pd=2.26
xswne mid en cn vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 as=0.24 ad=0.24 ps=2.26 pd=2.26
xcasn cn vcn sn vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 as=0.58 ad=0.58 ps=4.29 pd=4.29
xstarven sn vbn vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 as=1.16 ad=0.58 ps=8.58 pd=4.29    $ eight units, 4 uA, 1.7 mV
xload out vss sky130_fd_pr__cap_mim_m3_1 w=2.2 l=2.2    $ sets the period near 8 ns at tt
.ends gated_ring_cascode_nand

* plain inverter between starved stages
.subckt gated_ring_cascode_sharp in out vddl vss
xp out in vddl vddl sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.24 ad=0.24 ps=2.26 pd=2.26
xn out in vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42
.ends gated_ring_cascode_sharp

* tap inverter, minimum size to load the ring lightly
.subckt gated_ring_cascode_tap in out vddl vss
xp out in vddl vddl sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42
xn out in vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42
.ends gated_ring_cascode_tap
