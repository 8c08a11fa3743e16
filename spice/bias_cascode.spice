* bias_cascode: wide-swing cascode bias tree with three isolated legs and a replica wake-up boost

.subckt bias_cascode_tree vdd vss iref pd vddl vbn_ring vcn_ring vbp_ring vcp_ring vbn_mult vcn_mult
+ vbp_mult vcp_mult vbn_acc vcn_acc vbp_acc vcp_acc

* power-down decode
xpd_inv pd vss vss vdd vdd pd_n sky130_fd_sc_hd__inv_1

* core
* The core has no feedback loop, so its only start-up figure is the wake time. iref enters through
* a transmission gate, because vbn rises past 1.4 V while the core starts.
xiref_sw iref pd pd_n vbn vdd vss bias_cascode_tgate
xcore vdd vss vbn vcn vbp vcp bias_cascode_core n=1 ng=1
xclamp_core vbn vcn vbp vcp pd pd_n vdd vss bias_cascode_clamp

* wake-up timers
* At tt, rough ends about 280 ns after pd falls, boost about 820 ns after, and the legs join the
* core at about 930 ns. The legs float on their decoupling between the last two, while the core
* recovers from the kick of the pre-scaler being cut. Each RC moves by about a quarter over the
* corners.
xrough_r pd_n rough_rc vss sky130_fd_pr__res_high_po w=0.35 l=260
xrough_c rough_rc vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xrough_rst rough_rc pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 as=0.12 ad=0.12 ps=1.42 pd=1.42
xrough_nor pd rough_rc vss vss vdd vdd rough sky130_fd_sc_hd__nor2_1
xrough_inv rough vss vss vdd vdd rough_n sky130_fd_sc_hd__inv_1
xboost_r pd_n boost_rc vss sky130_fd_pr__res_high_po w=0.35 l=760
xboost_c boost_rc vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xboost_rst boost_rc pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 as=0.12 ad=0.12 ps=1.42 pd=1.42
xboost_nor pd boost_rc vss vss vdd vdd boost sky130_fd_sc_hd__nor2_1
xboost_inv boost vss vss vdd vdd boost_n sky130_fd_sc_hd__inv_1
xjoin_r pd_n join_rc vss sky130_fd_pr__res_high_po w=0.35 l=840
xjoin_c join_rc vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xjoin_rst join_rc pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 as=0.12 ad=0.12 ps=1.42 pd=1.42
xjoin_inv join_rc vss vss vdd vdd join_wait sky130_fd_sc_hd__inv_1
xjoin_nor pd join_wait vss vss vdd vdd join sky130_fd_sc_hd__nor2_1
xjoin_inv2 join vss vss vdd vdd join_n sky130_fd_sc_hd__inv_1

* boost replicas
* The pre-scaler is the core at eight units, the boost core at two hundred, each fed from the
* stage before through cascoded pfet copies, so every boost line settles to the core's voltage
* with no systematic offset. The precise feed alone is slow to charge some 60 pF of lines, so a
* rough start below sets every node first. The pre-scaler is cut last, after the boost gates at
* the lines have opened.
xpre_dly1 boost_n vss vss vdd vdd pre_dly sky130_fd_sc_hd__inv_1
xpre_dly2 pre_dly vss vss vdd vdd pre_gate sky130_fd_sc_hd__inv_1
xpre_dly3 pre_gate vss vss vdd vdd pre_gate_n sky130_fd_sc_hd__inv_1
xpre_src pre_s vbp vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=1 m=8 as=0.44 ad=0.44 ps=3.58 pd=3.58
xpre_cas pre_c vcp pre_s vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.5 m=8 as=0.44 ad=0.44 ps=3.58 pd=3.58
xpre_sw pre_vbn pre_gate pre_c vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58
xpre vdd vss pre_vbn pre_vcn pre_vbp pre_vcp bias_cascode_core n=8 ng=8
xbst_src bst_s pre_vbp vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=1 m=200 as=0.44 ad=0.44 ps=3.58 pd=3.58
xbst_cas bst_vbn pre_vcp bst_s vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.5 m=200 as=0.44 ad=0.44 ps=3.58 pd=3.58

* rough start
* Resistors pull every boost line near its final voltage, and the core and the pre-scaler are held
* to the boost lines, so no core has to find its operating point from the rails. Once they are
* released, each core settles from a few tens of mV away.
xrough_bn_r vdd rough_bn vss sky130_fd_pr__res_high_po w=2 l=70
xrough_bn_sw bst_vbn rough_n rough_bn vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 as=2.32 ad=2.32 ps=16.58 pd=16.58
xrough_cn_r vdd rough_cn vss sky130_fd_pr__res_high_po w=2 l=113
xrough_cn_sw bst_vcn rough_n rough_cn vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 as=2.32 ad=2.32 ps=16.58 pd=16.58
xrough_bp_r rough_bp vss vss sky130_fd_pr__res_high_po w=2 l=47
xrough_bp_sw bst_vbp rough rough_bp vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 as=1.16 ad=1.16 ps=8.58 pd=8.58
xrough_cp_r rough_cp vss vss sky130_fd_pr__res_high_po w=2 l=60
xrough_cp_sw bst_vcp rough rough_cp vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 as=1.16 ad=1.16 ps=8.58 pd=8.58
xhold_core_bn vbn rough_n rough bst_vbn vdd vss bias_cascode_tgate
xhold_core_cn vcn rough_n rough bst_vcn vdd vss bias_cascode_tgate
xhold_core_bp vbp rough_n rough bst_vbp vdd vss bias_cascode_tgate
xhold_core_cp vcp rough_n rough bst_vcp vdd vss bias_cascode_tgate
xhold_pre_bn pre_vbn rough_n rough bst_vbn vdd vss bias_cascode_tgate
xhold_pre_cn pre_vcn rough_n rough bst_vcn vdd vss bias_cascode_tgate
xhold_pre_bp pre_vbp rough_n rough bst_vbp vdd vss bias_cascode_tgate
xhold_pre_cp pre_vcp rough_n rough bst_vcp vdd vss bias_cascode_tgate
xbst vdd vss bst_vbn bst_vcn bst_vbp bst_vcp bias_cascode_core n=200 ng=1000
xclamp_pre pre_vbn pre_vcn pre_vbp pre_vcp pre_gate pre_gate_n vdd vss bias_cascode_clamp
* Only the boost core's vbn is clamped, which turns the whole boost core off. Its other lines then
* float inside the rails, where both halves of every open boost gate see a reverse gate voltage and
* leak far less than from a rail.
xclamp_bst bst_vbn pre_gate vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 as=0.12 ad=0.12 ps=1.42 pd=1.42

* legs
xleg_ring vbn vcn vbp vcp bst_vbn bst_vcn bst_vbp bst_vcp vbn_ring vcn_ring vbp_ring vcp_ring
+ join join_n boost boost_n pre_gate pre_gate_n pd pd_n vdd vss bias_cascode_leg_ring
xleg_mult vbn vcn vbp vcp bst_vbn bst_vcn bst_vbp bst_vcp vbn_mult vcn_mult vbp_mult vcp_mult
+ join join_n boost boost_n pre_gate pre_gate_n pd pd_n vdd vss bias_cascode_leg
xleg_acc vbn vcn vbp vcp bst_vbn bst_vcn bst_vbp bst_vcp vbn_acc vcn_acc vbp_acc vcp_acc
+ join join_n boost boost_n pre_gate pre_gate_n pd pd_n vdd vss bias_cascode_leg

* delay line supply header
* A single off pfet of 1 um leaks several nA at ff_hot and the lines hold hundreds, so the whole
* supply is cut in power-down. At l=0.5 this pfet leaks about 30 pA at ff_hot, and at w=64 it
* drops about 10 mV near 50 uA at ss_cold.
xheader vddl pd vdd vdd sky130_fd_pr__pfet_01v8 w=64 l=0.5 as=18.56 ad=18.56 ps=129.16 pd=129.16
xvddl_c vddl vss sky130_fd_pr__cap_mim_m3_1 w=40 l=40
cvddl_wire vddl vss 50f    $ estimated wire load of the line supply
.ends bias_cascode_tree

* Wide-swing cascode core, n units wide
* The reference current enters at vbn. Every device is the shared unit (nfet w=0.5 l=1,
* cascode w=0.5 l=0.5, pfet w=1.5 l=1, cascode w=1.5 l=0.5), so a starver of the same length under
* a cascode of the same unit count copies the reference at every corner. All legs take their
* lines from one core through resistors, so the tree adds no mismatch between legs, and the
* sigmas below are common to the whole macro.
.subckt bias_cascode_core vdd vss vbn vcn vbp vcp n=1 ng=1

* reference branch
xref_cas vbn vcn ref_s vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 m={n} as=0.15 ad=0.15 ps=1.58 pd=1.58
xref ref_s vbn vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=1 m={n} as=0.15 ad=0.15 ps=1.58 pd=1.58    $ 4.7 mV, 7.5 % sigma on every leg (gm/Id 15.7/V)
* While vcn is still low the reference current has no path and vbn rises. This pfet then passes
* it into vcn until the cascodes conduct. Its well sits on vbn, so its threshold stays low, and in
* normal operation vcn sits above vbn and it is off.
xstart vcn vcn vbn vbn sky130_fd_pr__pfet_01v8 w=1 l=0.5 m={n} as=0.29 ad=0.29 ps=2.58 pd=2.58

* pfet branch
xpn_cas vbp vcn pn_s vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 m={n} as=0.15 ad=0.15 ps=1.58 pd=1.58
xpn pn_s vbn vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=1 m={n} as=0.15 ad=0.15 ps=1.58 pd=1.58    $ 4.7 mV, 7.5 % on the pfet lines
xpp_cas vbp vcp pp_s vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.5 m={n} as=0.44 ad=0.44 ps=3.58 pd=3.58
xpp pp_s vbp vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=1 m={n} as=0.44 ad=0.44 ps=3.58 pd=3.58    $ 4.8 mV, 6.8 %, so 12.6 % on the pfet lines in all

* vcn generator
* A cascode-sized diode over a triode device and a poly resistor, at about half a unit current.
* The triode drop rises and the resistor's falls from ss_cold to ff_hot, so together they put a
* unit starver 116 to 129 mV above its saturation voltage at all three corners. Splitting the
* drop also keeps the node fast, which the boost needs. The current comes from vbn alone, through
* a mirror of its own, because a feed from vbp closes a loop through the cascodes that can hold
* the core with vbn near the supply and vcn near 0.5 V.
xgn_ref gn_p vbn vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=4 m={ng} as=0.15 ad=0.15 ps=1.58 pd=1.58
xgn_pdio gn_p gn_p vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=2 m={ng} as=0.44 ad=0.44 ps=3.58 pd=3.58
xgn_src vcn gn_p vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=2 m={ng} as=0.44 ad=0.44 ps=3.58 pd=3.58
xgn_dio vcn vcn gn_s vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 m={ng} as=0.15 ad=0.15 ps=1.58 pd=1.58
xgn_tri gn_s vcn gn_m vss sky130_fd_pr__nfet_01v8 w=0.5 l=10 m={ng} as=0.15 ad=0.15 ps=1.58 pd=1.58
xgn_res gn_m vss vss sky130_fd_pr__res_high_po w=0.35 l=600 m={ng}

* vcp generator, same scheme (119 to 131 mV)
xgp_src vcp vbn vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=2 m={ng} as=0.15 ad=0.15 ps=1.58 pd=1.58
xgp_dio vcp vcp gp_s vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.5 m={ng} as=0.44 ad=0.44 ps=3.58 pd=3.58
xgp_tri gp_s vcp gp_m vdd sky130_fd_pr__pfet_01v8 w=1.5 l=3 m={ng} as=0.44 ad=0.44 ps=3.58 pd=3.58
xgp_res vdd gp_m vss sky130_fd_pr__res_high_po w=0.35 l=280 m={ng}
.ends bias_cascode_core

* power-down clamps of one set of lines
* Long devices, because their leakage through a leg resistor would offset the line.
.subckt bias_cascode_clamp vbn vcn vbp vcp pd pd_n vdd vss
xcl_bn vbn pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 as=0.12 ad=0.12 ps=1.42 pd=1.42
xcl_cn vcn pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 as=0.12 ad=0.12 ps=1.42 pd=1.42
xcl_bp vbp pd_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 as=0.12 ad=0.12 ps=1.42 pd=1.42
xcl_cp vcp pd_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 as=0.12 ad=0.12 ps=1.42 pd=1.42
.ends bias_cascode_clamp

* leg of a decoupled line (multiplicand, accumulators)
* Each line is a 200 kohm and 5 pF low-pass from the core, so a kick on one leg reaches the others
* through two filters.
.subckt bias_cascode_leg vbn vcn vbp vcp bvbn bvcn bvbp bvcp lbn lcn lbp lcp join join_n boost
+ boost_n late late_n pd pd_n vdd vss
xbn vbn bvbn lbn join join_n boost boost_n late late_n vdd vss bias_cascode_line_n
xcn vcn bvcn lcn join join_n boost boost_n late late_n vdd vss bias_cascode_line_n w=8
xbp vbp bvbp lbp join join_n boost boost_n late late_n vdd vss bias_cascode_line_p
xcp vcp bvcp lcp join join_n boost boost_n late late_n vdd vss bias_cascode_line_p
xclamp lbn lcn lbp lcp pd pd_n vdd vss bias_cascode_clamp
.ends bias_cascode_leg

.subckt bias_cascode_line_n core boost_line line join join_n boost boost_n late late_n vdd vss w=4
xjoin core join_n join line_r vdd vss bias_cascode_tgate
xr line_r line vss sky130_fd_pr__res_high_po w=0.35 l=210
xc line vss sky130_fd_pr__cap_mim_m3_1 w=50 l=50
xboost1 boost_line late late_n boost_mid vdd vss bias_cascode_tgate w={4*w} l=0.5
xboost2 boost_mid boost_n boost line vdd vss bias_cascode_tgate w={w}
xdummy line boost boost_n vdd vss bias_cascode_dummy w={w/3}
cwire line vss 20f    $ estimated wire load to the block
.ends bias_cascode_line_n

* The pfet lines are decoupled to vdd, which their gate-source voltage is taken from.
.subckt bias_cascode_line_p core boost_line line join join_n boost boost_n late late_n vdd vss w=4
xjoin core join_n join line_r vdd vss bias_cascode_tgate
xr line_r line vss sky130_fd_pr__res_high_po w=0.35 l=210
xc line vdd sky130_fd_pr__cap_mim_m3_1 w=50 l=50
xboost1 boost_line late late_n boost_mid vdd vss bias_cascode_tgate w={4*w} l=0.5
xboost2 boost_mid boost_n boost line vdd vss bias_cascode_tgate w={w}
xdummy line boost boost_n vdd vss bias_cascode_dummy w={w/3}
cwire line vss 20f    $ estimated wire load to the block
.ends bias_cascode_line_p

* leg of the ring, 10 pF a line against the kicks of the running ring
.subckt bias_cascode_leg_ring vbn vcn vbp vcp bvbn bvcn bvbp bvcp lbn lcn lbp lcp join join_n boost
+ boost_n late late_n pd pd_n vdd vss
xbn vbn bvbn lbn join join_n boost boost_n late late_n vdd vss bias_cascode_ring_n
xcn vcn bvcn lcn join join_n boost boost_n late late_n vdd vss bias_cascode_ring_n w=8
xbp vbp bvbp lbp join join_n boost boost_n late late_n vdd vss bias_cascode_ring_p
xcp vcp bvcp lcp join join_n boost boost_n late late_n vdd vss bias_cascode_ring_p
xclamp lbn lcn lbp lcp pd pd_n vdd vss bias_cascode_clamp
.ends bias_cascode_leg_ring

.subckt bias_cascode_ring_n core boost_line line join join_n boost boost_n late late_n vdd vss w=4
xjoin core join_n join line_r vdd vss bias_cascode_tgate
xr line_r line vss sky130_fd_pr__res_high_po w=0.35 l=210
xc line vss sky130_fd_pr__cap_mim_m3_1 w=71 l=71
xboost1 boost_line late late_n boost_mid vdd vss bias_cascode_tgate w={4*w} l=0.5
xboost2 boost_mid boost_n boost line vdd vss bias_cascode_tgate w={w}
xdummy line boost boost_n vdd vss bias_cascode_dummy w={w/3}
cwire line vss 20f    $ estimated wire load to the block
.ends bias_cascode_ring_n

.subckt bias_cascode_ring_p core boost_line line join join_n boost boost_n late late_n vdd vss w=4
xjoin core join_n join line_r vdd vss bias_cascode_tgate
xr line_r line vss sky130_fd_pr__res_high_po w=0.35 l=210
xc line vdd sky130_fd_pr__cap_mim_m3_1 w=71 l=71
xboost1 boost_line late late_n boost_mid vdd vss bias_cascode_tgate w={4*w} l=0.5
xboost2 boost_mid boost_n boost line vdd vss bias_cascode_tgate w={w}
xdummy line boost boost_n vdd vss bias_cascode_dummy w={w/3}
cwire line vss 20f    $ estimated wire load to the block
.ends bias_cascode_ring_p

* transmission gate
* vcn sits near mid-supply, where both halves of a gate are weak, so its lines get wide gates.
* Each boost path is a long gate and a short one in series. A single short gate leaks a few nA at
* ff_hot into a line that the core holds through some 300 kohm. The short gate at the line opens
* first, so the large channel charge of the long one stays off the line.
.subckt bias_cascode_tgate a on_n on b vdd vss w=1 l=0.15
xn a on b vss sky130_fd_pr__nfet_01v8 w={w} l={l} as={w*0.29} ad={w*0.29} ps={2*w+0.58} pd={2*w+0.58}
xp a on_n b vdd sky130_fd_pr__pfet_01v8 w={w} l={l} as={w*0.29} ad={w*0.29} ps={2*w+0.58} pd={2*w+0.58}
.ends bias_cascode_tgate

* half-size dummy of a boost gate, on while the gate is off
* It takes back the channel charge that the gate leaves on the line when the boost ends.
.subckt bias_cascode_dummy line on on_n vdd vss w=0.5
xn line on_n line vss sky130_fd_pr__nfet_01v8 w={w} l=0.15 as={w*0.29} ad={w*0.29} ps={2*w+0.58} pd={2*w+0.58}
xp line on line vdd sky130_fd_pr__pfet_01v8 w={w} l=0.15 as={w*0.29} ad={w*0.29} ps={2*w+0.58} pd={2*w+0.58}
.ends bias_cascode_dummy
