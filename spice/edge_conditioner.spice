* edge_conditioner: two inverters with matched rise and fall delay

.subckt edge_conditioner in out vdd vss
* The pfet widths set each stage's threshold and rise time. They were tuned at tt
* for no width change from a 500 ohm source with 200 ps edges.
xp1 mid in vdd vdd sky130_fd_pr__pfet_01v8 w=1.2 l=0.15 as=0.35 ad=0.35 ps=2.98 pd=2.98
xn1 mid in vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42    $ small load on the pin
xp2 out mid vdd vdd sky130_fd_pr__pfet_01v8 w=2.2 l=0.15 as=0.64 ad=0.64 ps=4.98 pd=4.98
xn2 out mid vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 as=0.24 ad=0.24 ps=2.26 pd=2.26    $ drives about 10 fF
.ends edge_conditioner
