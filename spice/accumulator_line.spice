* Accumulator line: 32 gated current-starved inverters on vddl, starved from vbn and vbp

* The enable cuts each stack above and below the input device, so the nodes between keep
* their charge through a hold. Only the small starving drain is discharged, and the starving
* sources never move, so the bias legs are not kicked.
.subckt accumulator_cell in out en en_b vddl vss vbn vbp
* pull-down
Xswn out en ninput vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42    $ minimum, least channel charge on the output
Xinn ninput in nmid vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42    $ minimum, a small load on the previous node
Xhldn nmid en nstarve vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 as=0.122 ad=0.122 ps=1.42 pd=1.42    $ long channel, with the output switch the stacked hold pair
Xstn nstarve vbn vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 as=1.16 ad=1.16 ps=8.58 pd=8.58    $ eight unit currents at half length

* pull-up
Xswp out en_b pinput vddl sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42    $ same geometry as the nfet switch, so the kicks cancel
Xinp pinput in pmid vddl sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42    $ minimum, a small load on the previous node
Xhldp pmid en_b pstarve vddl sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 as=0.122 ad=0.122 ps=1.42 pd=1.42    $ long channel, the pull-up's hold pair
Xstp pstarve vbp vddl vddl sky130_fd_pr__pfet_01v8 w=8 l=0.5 as=2.32 ad=2.32 ps=16.58 pd=16.58    $ eight unit currents at half length, like the pull-down

Xload out vss sky130_fd_pr__cap_mim_m3_1 w=2.5 l=2.5    $ sets the 4 ns cell delay with the starved current
.ends accumulator_cell

.subckt accumulator_line d en en_b far vddl vss vbn vbp
Xc1 d x1 en en_b vddl vss vbn vbp accumulator_cell
Xc2 x1 x2 en en_b vddl vss vbn vbp accumulator_cell
Xc3 x2 x3 en en_b vddl vss vbn vbp accumulator_cell
Xc4 x3 x4 en en_b vddl vss vbn vbp accumulator_cell
Xc5 x4 x5 en en_b vddl vss vbn vbp accumulator_cell
Xc6 x5 x6 en en_b vddl vss vbn vbp accumulator_cell
Xc7 x6 x7 en en_b vddl vss vbn vbp accumulator_cell
Xc8 x7 x8 en en_b vddl vss vbn vbp accumulator_cell
Xc9 x8 x9 en en_b vddl vss vbn vbp accumulator_cell
Xc10 x9 x10 en en_b vddl vss vbn vbp accumulator_cell
Xc11 x10 x11 en en_b vddl vss vbn vbp accumulator_cell
Xc12 x11 x12 en en_b vddl vss vbn vbp accumulator_cell
Xc13 x12 x13 en en_b vddl vss vbn vbp accumulator_cell
Xc14 x13 x14 en en_b vddl vss vbn vbp accumulator_cell
Xc15 x14 x15 en en_b vddl vss vbn vbp accumulator_cell
Xc16 x15 x16 en en_b vddl vss vbn vbp accumulator_cell
Xc17 x16 x17 en en_b vddl vss vbn vbp accumulator_cell
Xc18 x17 x18 en en_b vddl vss vbn vbp accumulator_cell
Xc19 x18 x19 en en_b vddl vss vbn vbp accumulator_cell
Xc20 x19 x20 en en_b vddl vss vbn vbp accumulator_cell
Xc21 x20 x21 en en_b vddl vss vbn vbp accumulator_cell
Xc22 x21 x22 en en_b vddl vss vbn vbp accumulator_cell
Xc23 x22 x23 en en_b vddl vss vbn vbp accumulator_cell
Xc24 x23 x24 en en_b vddl vss vbn vbp accumulator_cell
Xc25 x24 x25 en en_b vddl vss vbn vbp accumulator_cell
Xc26 x25 x26 en en_b vddl vss vbn vbp accumulator_cell
Xc27 x26 x27 en en_b vddl vss vbn vbp accumulator_cell
Xc28 x27 x28 en en_b vddl vss vbn vbp accumulator_cell
Xc29 x28 x29 en en_b vddl vss vbn vbp accumulator_cell
Xc30 x29 x30 en en_b vddl vss vbn vbp accumulator_cell
Xc31 x30 x31 en en_b vddl vss vbn vbp accumulator_cell
Xc32 x31 far en en_b vddl vss vbn vbp accumulator_cell
Cen en vss 25f    $ estimated wire load
Cen_b en_b vss 25f    $ estimated wire load
.ends accumulator_line
