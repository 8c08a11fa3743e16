* iref_source: the host's 0.5 uA reference, mirrored by a pfet pair from vdd
* The ideal current stands for the host's trimmed reference and sits outside the macro. Both
* branches draw from vdd, so the reference is counted in the supply current.
.subckt iref_source vdd out
iset gate 0 0.5u
xdiode gate gate vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4 as=0.58 ad=0.58 ps=4.58 pd=4.58     $ long, so the copy follows the drain little
xcopy out gate vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4 as=0.58 ad=0.58 ps=4.58 pd=4.58
.ends iref_source
