* Multiplicand line: 24 skewed gated delay cells on vddl, starved from vbn and vbp

.subckt multiplicand_cell a b c y en en_b vddl vss vbn vbp
* pull-down branches
Xna zn a dna vss sky130_fd_pr__nfet_01v8 w=1 l=0.3 as=0.29 ad=0.29 ps=2.58 pd=2.58
Xsna dna vbn vss vss sky130_fd_pr__nfet_01v8 w=9.6 l=4.0 as=2.784 ad=2.784 ps=19.78 pd=19.78
Xnb zn b dnb vss sky130_fd_pr__nfet_01v8 w=1 l=0.3 as=0.29 ad=0.29 ps=2.58 pd=2.58
Xsnb dnb vbn vss vss sky130_fd_pr__nfet_01v8 w=3.2 l=4.0 as=0.928 ad=0.928 ps=6.98 pd=6.98
Xnc zn c dnc vss sky130_fd_pr__nfet_01v8 w=1 l=0.3 as=0.29 ad=0.29 ps=2.58 pd=2.58
Xsnc dnc vbn vss vss sky130_fd_pr__nfet_01v8 w=1.6 l=4.0 as=0.464 ad=0.464 ps=3.78 pd=3.78
Xen y en zn vss sky130_fd_pr__nfet_01v8 w=1 l=0.3 as=0.29 ad=0.29 ps=2.58 pd=2.58

* pull-up branches
Xpa zp a dpa vddl sky130_fd_pr__pfet_01v8 w=2 l=0.3 as=0.58 ad=0.58 ps=4.58 pd=4.58
Xspa dpa vbp vddl vddl sky130_fd_pr__pfet_01v8 w=19.2 l=4.0 as=5.568 ad=5.568 ps=38.98 pd=38.98
Xpb zp b dpb vddl sky130_fd_pr__pfet_01v8 w=2 l=0.3 as=0.58 ad=0.58 ps=4.58 pd=4.58
Xspb dpb vbp vddl vddl sky130_fd_pr__pfet_01v8 w=6.4 l=4.0 as=1.856 ad=1.856 ps=13.38 pd=13.38
Xpc zp c dpc vddl sky130_fd_pr__pfet_01v8 w=2 l=0.3 as=0.58 ad=0.58 ps=4.58 pd=4.58
Xspc dpc vbp vddl vddl sky130_fd_pr__pfet_01v8 w=3.2 l=4.0 as=0.928 ad=0.928 ps=6.98 pd=6.98
Xep y en_b zp vddl sky130_fd_pr__pfet_01v8 w=2 l=0.3 as=0.58 ad=0.58 ps=4.58 pd=4.58
.ends multiplicand_cell

.subckt multiplicand_line d en en_b q vddl vss vbn vbp
Xc1 d d d x1 en en_b vddl vss vbn vbp multiplicand_cell
Xc2 x1 x1 x1 x2 en en_b vddl vss vbn vbp multiplicand_cell
Xc3 x2 d d x3 en en_b vddl vss vbn vbp multiplicand_cell
Xc4 x3 x1 x1 x4 en en_b vddl vss vbn vbp multiplicand_cell
Xc5 x4 x2 d x5 en en_b vddl vss vbn vbp multiplicand_cell
Xc6 x5 x3 x1 x6 en en_b vddl vss vbn vbp multiplicand_cell
Xc7 x6 x4 x2 x7 en en_b vddl vss vbn vbp multiplicand_cell
Xc8 x7 x5 x3 x8 en en_b vddl vss vbn vbp multiplicand_cell
Xc9 x8 x6 x4 x9 en en_b vddl vss vbn vbp multiplicand_cell
Xc10 x9 x7 x5 x10 en en_b vddl vss vbn vbp multiplicand_cell
Xc11 x10 x8 x6 x11 en en_b vddl vss vbn vbp multiplicand_cell
Xc12 x11 x9 x7 x12 en en_b vddl vss vbn vbp multiplicand_cell
Xc13 x12 x10 x8 x13 en en_b vddl vss vbn vbp multiplicand_cell
Xc14 x13 x11 x9 x14 en en_b vddl vss vbn vbp multiplicand_cell
Xc15 x14 x12 x10 x15 en en_b vddl vss vbn vbp multiplicand_cell
Xc16 x15 x13 x11 x16 en en_b vddl vss vbn vbp multiplicand_cell
Xc17 x16 x14 x12 x17 en en_b vddl vss vbn vbp multiplicand_cell
Xc18 x17 x15 x13 x18 en en_b vddl vss vbn vbp multiplicand_cell
Xc19 x18 x16 x14 x19 en en_b vddl vss vbn vbp multiplicand_cell
Xc20 x19 x17 x15 x20 en en_b vddl vss vbn vbp multiplicand_cell
Xc21 x20 x18 x16 x21 en en_b vddl vss vbn vbp multiplicand_cell
Xc22 x21 x19 x17 x22 en en_b vddl vss vbn vbp multiplicand_cell
Xc23 x22 x20 x18 x23 en en_b vddl vss vbn vbp multiplicand_cell
Xc24 x23 x21 x19 q en en_b vddl vss vbn vbp multiplicand_cell
Cen en vss 20f  ; wire estimate
Cen_b en_b vss 20f  ; wire estimate
.ends multiplicand_line
