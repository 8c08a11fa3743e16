* accumulator_bias: the accumulator benches' bias, the host's 0.5 uA reference into kit devices
* A replica stack whose long bottom device sets the cascode source about 120 mV above the
* starver's saturation gives vcn.
.subckt accumulator_bias vdd vddl vbn vcn vbp
iref vdd vbn 0.5u
Xbias_n vbn vbn 0 0 sky130_fd_pr__nfet_01v8 w=0.5 l=1 as=0.145 ad=0.145 ps=1.58 pd=1.58
Xbias_pm vbp vbn 0 0 sky130_fd_pr__nfet_01v8 w=0.5 l=1 as=0.145 ad=0.145 ps=1.58 pd=1.58
Xbias_p vbp vbp vddl vddl sky130_fd_pr__pfet_01v8 w=1.5 l=1 as=0.435 ad=0.435 ps=3.58 pd=3.58
Xbias_cm vcn vbp vddl vddl sky130_fd_pr__pfet_01v8 w=1.5 l=1 as=0.435 ad=0.435 ps=3.58 pd=3.58
Xbias_ct vcn vcn vcn_source 0 sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 as=0.145 ad=0.145 ps=1.58 pd=1.58
Xbias_cb vcn_source vcn 0 0 sky130_fd_pr__nfet_01v8 w=0.5 l=15 as=0.145 ad=0.145 ps=1.58 pd=1.58
.ends accumulator_bias
