* iref_source: degenerated pfet reference for benches
.subckt iref_source vdd out
xdeg vdd src vdd sky130_fd_pr__res_high_po w=0.35 l=1250    $ about 1.2 Mohm sets the current
xsrc out 0 src vdd sky130_fd_pr__pfet_01v8 w=2 l=1 as=0.58 ad=0.58 ps=4.58 pd=4.58
.ends iref_source
