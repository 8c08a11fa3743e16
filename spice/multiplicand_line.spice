* multiplicand_line: 28 gated delay cells on vddl, starved from vbn and vbp

.subckt multiplicand_cell a a_b y m en en_b vddl vss vbn vbp
* pull-down
xstarve_n na vbn vss vss sky130_fd_pr__nfet_01v8 w=8 l=1 as=2.32 ad=2.32 ps=16.58 pd=16.58    $ 4 uA at 0.5 uA per um
xgate_n ua en na vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42    $ long, so it leaks little in hold
xswitch_n s a ua vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42    $ minimum, the starver sets the current

* pull-up
xstarve_p pa vbp vddl vddl sky130_fd_pr__pfet_01v8 w=16 l=1 as=4.64 ad=4.64 ps=32.58 pd=32.58    $ 4 uA at 0.25 uA per um
xgate_p va en_b pa vddl sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 as=0.2436 ad=0.2436 ps=2.26 pd=2.26    $ long for hold leakage, twice the nfet width
xswitch_p s a va vddl sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26    $ twice the nfet for a similar drop

* timing capacitor
xcs s vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2    $ sets the delay against the jump from na and pa

* starver drains back to the rails
* Each drain is tied to its rail once the cell has switched (m) and while its switch is off (a_b),
* so every transition starts from the same charge. A drain left to the starver alone settles
* in nanoseconds and makes the delay depend on the band width.
xfinish_n na m vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42    $ minimum, only restores a drain
xfinish_p pa m vddl vddl sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26    $ twice the nfet
xreset_n na a_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42    $ minimum, only restores a drain
xreset_p pa a_b vddl vddl sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26    $ twice the nfet

* output inverters
xinv1_n m s vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42    $ minimum load on s
xinv1_p m s vddl vddl sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58    $ puts the threshold near mid-supply
xinv2_n y m vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42    $ minimum, drives two switch gates
xinv2_p y m vddl vddl sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26    $ twice the nfet
.ends multiplicand_cell

.subckt multiplicand_line d en en_b q vddl vss vbn vbp
* input complement for the first cell
xd_inv_n d_b d vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42    $ minimum, drives two reset gates
xd_inv_p d_b d vddl vddl sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26    $ twice the nfet

* cells
xc1 d d_b x1 m1 en en_b vddl vss vbn vbp multiplicand_cell
xc2 x1 m1 x2 m2 en en_b vddl vss vbn vbp multiplicand_cell
xc3 x2 m2 x3 m3 en en_b vddl vss vbn vbp multiplicand_cell
xc4 x3 m3 x4 m4 en en_b vddl vss vbn vbp multiplicand_cell
xc5 x4 m4 x5 m5 en en_b vddl vss vbn vbp multiplicand_cell
xc6 x5 m5 x6 m6 en en_b vddl vss vbn vbp multiplicand_cell
xc7 x6 m6 x7 m7 en en_b vddl vss vbn vbp multiplicand_cell
xc8 x7 m7 x8 m8 en en_b vddl vss vbn vbp multiplicand_cell
xc9 x8 m8 x9 m9 en en_b vddl vss vbn vbp multiplicand_cell
xc10 x9 m9 x10 m10 en en_b vddl vss vbn vbp multiplicand_cell
xc11 x10 m10 x11 m11 en en_b vddl vss vbn vbp multiplicand_cell
xc12 x11 m11 x12 m12 en en_b vddl vss vbn vbp multiplicand_cell
xc13 x12 m12 x13 m13 en en_b vddl vss vbn vbp multiplicand_cell
xc14 x13 m13 x14 m14 en en_b vddl vss vbn vbp multiplicand_cell
xc15 x14 m14 x15 m15 en en_b vddl vss vbn vbp multiplicand_cell
xc16 x15 m15 x16 m16 en en_b vddl vss vbn vbp multiplicand_cell
xc17 x16 m16 x17 m17 en en_b vddl vss vbn vbp multiplicand_cell
xc18 x17 m17 x18 m18 en en_b vddl vss vbn vbp multiplicand_cell
xc19 x18 m18 x19 m19 en en_b vddl vss vbn vbp multiplicand_cell
xc20 x19 m19 x20 m20 en en_b vddl vss vbn vbp multiplicand_cell
xc21 x20 m20 x21 m21 en en_b vddl vss vbn vbp multiplicand_cell
xc22 x21 m21 x22 m22 en en_b vddl vss vbn vbp multiplicand_cell
xc23 x22 m22 x23 m23 en en_b vddl vss vbn vbp multiplicand_cell
xc24 x23 m23 x24 m24 en en_b vddl vss vbn vbp multiplicand_cell
xc25 x24 m24 x25 m25 en en_b vddl vss vbn vbp multiplicand_cell
xc26 x25 m25 x26 m26 en en_b vddl vss vbn vbp multiplicand_cell
xc27 x26 m26 x27 m27 en en_b vddl vss vbn vbp multiplicand_cell
xc28 x27 m27 q m28 en en_b vddl vss vbn vbp multiplicand_cell

* bias decoupling
* Every switching cell kicks vbn through its starver's gate-drain capacitance. Without this
* capacitor a travelling edge changes the speed of the edges behind it by tens of picoseconds.
* The vbp capacitor sits in the register, on vdd.
xdec_n vbn vss sky130_fd_pr__cap_mim_m3_1 w=38 l=38

cen en vss 20f    $ estimated wire load
cen_b en_b vss 20f    $ estimated wire load
.ends multiplicand_line
