* Skewed multiplicand line of 44 cells, and a plain line of the same cell delay

* Every cell is inverting and has two ramps, a for an edge arriving on main and b for one
* arriving on main_b. Each ramp is precharged to vdd, discharged by a main path from the cell
* before and a side path of half its current from the cell two back, and restored by a latch.
* Every timed edge is an nfet discharge, so a head and a tail see the same physics and only
* the latch's primary and secondary outputs alternate down the line.

.subckt multiplicand_skewed_cell main main_b side side_b q qb en en_b vdd vss vbn vcn cap=3
* ramp a
xsteer_main_a ramp_a main d_main_a vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58    $ above the cascode, so every start begins from the same collapsed nodes
xcascode_main_a d_main_a vcn c_main_a vss sky130_fd_pr__nfet_01v8 w=5 l=0.5 nf=2 as=0.725 ad=0.725 ps=5.58 pd=5.58    $ quarter of the starver's units, so its drain adds little to the ramp
xstop_main_a c_main_a en s_main_a vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
xstarve_main_a s_main_a vbn vss vss sky130_fd_pr__nfet_01v8 w=20 l=1 nf=4 as=2.9 ad=2.9 ps=21.16 pd=21.16    $ 40 units, 20 uA
xsteer_side_a ramp_a side d_side_a vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
xcascode_side_a d_side_a vcn c_side_a vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.5 as=0.725 ad=0.725 ps=5.58 pd=5.58
xstop_side_a c_side_a en s_side_a vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
xstarve_side_a s_side_a vbn vss vss sky130_fd_pr__nfet_01v8 w=10 l=1 nf=4 as=1.45 ad=1.45 ps=11.16 pd=11.16    $ 20 units, 10 uA
xcharge_en_a p1_a en_b vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 as=1.16 ad=1.16 ps=8.58 pd=8.58    $ wide enough to refill the ramp within a 2 ns band at ss_cold
xcharge_main_a p2_a main p1_a vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 as=1.16 ad=1.16 ps=8.58 pd=8.58
xcharge_side_a ramp_a side p2_a vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 as=1.16 ad=1.16 ps=8.58 pd=8.58    $ three in series, so an off stack leaks little into a held ramp
xcap_a ramp_a vss sky130_fd_pr__cap_mim_m3_1 w={cap} l={cap}    $ sets the cell delay, 18 fF of about 40 fF on the ramp

* ramp b
xsteer_main_b ramp_b main_b d_main_b vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58    $ above the cascode, so every start begins from the same collapsed nodes
xcascode_main_b d_main_b vcn c_main_b vss sky130_fd_pr__nfet_01v8 w=5 l=0.5 nf=2 as=0.725 ad=0.725 ps=5.58 pd=5.58    $ quarter of the starver's units, so its drain adds little to the ramp
xstop_main_b c_main_b en s_main_b vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
xstarve_main_b s_main_b vbn vss vss sky130_fd_pr__nfet_01v8 w=20 l=1 nf=4 as=2.9 ad=2.9 ps=21.16 pd=21.16    $ 40 units, 20 uA
xsteer_side_b ramp_b side_b d_side_b vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
xcascode_side_b d_side_b vcn c_side_b vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.5 as=0.725 ad=0.725 ps=5.58 pd=5.58
xstop_side_b c_side_b en s_side_b vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
xstarve_side_b s_side_b vbn vss vss sky130_fd_pr__nfet_01v8 w=10 l=1 nf=4 as=1.45 ad=1.45 ps=11.16 pd=11.16    $ 20 units, 10 uA
xcharge_en_b p1_b en_b vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 as=1.16 ad=1.16 ps=8.58 pd=8.58    $ wide enough to refill the ramp within a 2 ns band at ss_cold
xcharge_main_b p2_b main_b p1_b vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 as=1.16 ad=1.16 ps=8.58 pd=8.58
xcharge_side_b ramp_b side_b p2_b vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 as=1.16 ad=1.16 ps=8.58 pd=8.58    $ three in series, so an off stack leaks little into a held ramp
xcap_b ramp_b vss sky130_fd_pr__cap_mim_m3_1 w={cap} l={cap}    $ sets the cell delay, 18 fF of about 40 fF on the ramp

* restoring latch
* Each output is pulled up by its ramp's pfet alone. Its pull-down is cut while the main
* input that starts that ramp is active, so nothing fights the ramp pfet and the latch trips
* about one pfet threshold below vdd at every corner. Both sides stop with E, so a
* half-flipped latch stays where it was through a hold.
xlatch_en_q l_q en_b vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 as=1.16 ad=1.16 ps=8.58 pd=8.58
xlatch_set q ramp_a l_q vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 as=1.16 ad=1.16 ps=8.58 pd=8.58    $ the only pull-up while the ramp runs
xlatch_keep_q q qb l_q vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58    $ weak, closes the loop once the flip is under way
xlatch_cross_q q qb n_q vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
xlatch_arm_q n_q main_b foot vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
xlatch_en_qb l_qb en_b vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 as=1.16 ad=1.16 ps=8.58 pd=8.58
xlatch_reset qb ramp_b l_qb vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 as=1.16 ad=1.16 ps=8.58 pd=8.58
xlatch_keep_qb qb q l_qb vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
xlatch_cross_qb qb q n_qb vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
xlatch_arm_qb n_qb main foot vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
xlatch_foot foot en vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58
.ends multiplicand_skewed_cell

.subckt multiplicand_skewed_line d d_b far far_b en en_b vdd vss vbn vcn
xcell1 d d_b d d_b y1_b y1 en en_b vdd vss vbn vcn multiplicand_skewed_cell cap=3
xcell2 y1 y1_b d_b d y2_b y2 en en_b vdd vss vbn vcn multiplicand_skewed_cell cap=3
xcell3 y2 y2_b y1_b y1 y3_b y3 en en_b vdd vss vbn vcn multiplicand_skewed_cell cap=3
xcell4 y3 y3_b y2_b y2 y4_b y4 en en_b vdd vss vbn vcn multiplicand_skewed_cell cap=3
xcell5 y4 y4_b y3_b y3 y5_b y5 en en_b vdd vss vbn vcn multiplicand_skewed_cell cap=3
xcell6 y5 y5_b y4_b y4 y6_b y6 en en_b vdd vss vbn vcn multiplicand_skewed_cell cap=3
xcell7 y6 y6_b y5_b y5 y7_b y7 en en_b vdd vss vbn vcn multiplicand_skewed_cell cap=3
xcell8 y7 y7_b y6_b y6 y8_b y8 en en_b vdd vss vbn vcn multiplicand_skewed_cell cap=3
xcell9 y8 y8_b y7_b y7 y9_b y9 en en_b vdd vss vbn vcn multiplicand_skewed_cell cap=3
xcell10 y9 y9_b y8_b y8 y10_b y10 en en_b vdd vss vbn vcn multiplicand_skewed_cell cap=3
xcell11 y10 y10_b y9_b y9 y11_b y11 en en_b vdd vss vbn vcn multiplicand_skewed_cell cap=3
xcell12 y11 y11_b y10_b y10 y12_b y12 en en_b vdd vss vbn vcn multiplicand_skewed_cell cap=3
xcell13 y12 y12_b y11_b y11 y13_b y13 en en_b vdd vss vbn vcn multiplicand_skewed_cell cap=3
xcell14 y13 y13_b y12_b y12 y14_b y14 en en_b vdd vss vbn vcn multiplicand_skewed_cell cap=3
xcell15 y14 y14_b y13_b y13 y15_b y15 en en_b vdd vss vbn vcn multiplicand_skewed_cell cap=3
xcell16 y15 y15_b y14_b y14 y16_b y16 en en_b vdd vss vbn vcn multiplicand_skewed_cell cap=3
xcell17 y16 y16_b y15_b y15 y17_b y17 en en_b vdd vss vbn vcn multiplicand_skewed_cell cap=3
xcell18 y17 y17_b y16_b y16 y18_b y18 en en_b vdd vss vbn vcn multiplicand_skewed_cell cap=3
xcell19 y18 y18_b y17_b y17 y19_b y19 en en_b vdd vss vbn vcn multiplicand_skewed_cell cap=3
xcell20 y19 y19_b y18_b y18 y20_b y20 en en_b vdd vss vbn vcn multiplicand_skewed_cell cap=3
xcell21 y20 y20_b y19_b y19 y21_b y21 en en_b vdd vss vbn vcn multiplicand_skewed_cell cap=3
xcell22 y21 y21_b y20_b y20 y22_b y22 en en_b vdd vss vbn vcn multiplicand_skewed_cell cap=3
xcell23 y22 y22_b y21_b y21 y23_b y23 en en_b vdd vss vbn vcn multiplicand_skewed_cell cap=3
xcell24 y23 y23_b y22_b y22 y24_b y24 en en_b vdd vss vbn vcn multiplicand_skewed_cell cap=3
xcell25 y24 y24_b y23_b y23 y25_b y25 en en_b vdd vss vbn vcn multiplicand_skewed_cell cap=3
xcell26 y25 y25_b y24_b y24 y26_b y26 en en_b vdd vss vbn vcn multiplicand_skewed_cell cap=3
xcell27 y26 y26_b y25_b y25 y27_b y27 en en_b vdd vss vbn vcn multiplicand_skewed_cell cap=3
xcell28 y27 y27_b y26_b y26 y28_b y28 en en_b vdd vss vbn vcn multiplicand_skewed_cell cap=3
xcell29 y28 y28_b y27_b y27 y29_b y29 en en_b vdd vss vbn vcn multiplicand_skewed_cell cap=3
xcell30 y29 y29_b y28_b y28 y30_b y30 en en_b vdd vss vbn vcn multiplicand_skewed_cell cap=3
xcell31 y30 y30_b y29_b y29 y31_b y31 en en_b vdd vss vbn vcn multiplicand_skewed_cell cap=3
xcell32 y31 y31_b y30_b y30 y32_b y32 en en_b vdd vss vbn vcn multiplicand_skewed_cell cap=3
xcell33 y32 y32_b y31_b y31 y33_b y33 en en_b vdd vss vbn vcn multiplicand_skewed_cell cap=3
xcell34 y33 y33_b y32_b y32 y34_b y34 en en_b vdd vss vbn vcn multiplicand_skewed_cell cap=3
xcell35 y34 y34_b y33_b y33 y35_b y35 en en_b vdd vss vbn vcn multiplicand_skewed_cell cap=3
xcell36 y35 y35_b y34_b y34 y36_b y36 en en_b vdd vss vbn vcn multiplicand_skewed_cell cap=3
xcell37 y36 y36_b y35_b y35 y37_b y37 en en_b vdd vss vbn vcn multiplicand_skewed_cell cap=3
xcell38 y37 y37_b y36_b y36 y38_b y38 en en_b vdd vss vbn vcn multiplicand_skewed_cell cap=3
xcell39 y38 y38_b y37_b y37 y39_b y39 en en_b vdd vss vbn vcn multiplicand_skewed_cell cap=3
xcell40 y39 y39_b y38_b y38 y40_b y40 en en_b vdd vss vbn vcn multiplicand_skewed_cell cap=3
xcell41 y40 y40_b y39_b y39 y41_b y41 en en_b vdd vss vbn vcn multiplicand_skewed_cell cap=3
xcell42 y41 y41_b y40_b y40 y42_b y42 en en_b vdd vss vbn vcn multiplicand_skewed_cell cap=3
xcell43 y42 y42_b y41_b y41 y43_b y43 en en_b vdd vss vbn vcn multiplicand_skewed_cell cap=3
xcell44 y43 y43_b y42_b y42 far_b far en en_b vdd vss vbn vcn multiplicand_skewed_cell cap=3

cen en vss 40f    $ estimated wire load
cen_b en_b vss 40f    $ estimated wire load
.ends multiplicand_skewed_line

* Same cell with its side inputs on the main ones, the ramp capacitor sized for the same delay
.subckt multiplicand_plain_line d d_b far far_b en en_b vdd vss vbn vcn
xcell1 d d_b d d_b y1_b y1 en en_b vdd vss vbn vcn multiplicand_skewed_cell cap=2.5
xcell2 y1 y1_b y1 y1_b y2_b y2 en en_b vdd vss vbn vcn multiplicand_skewed_cell cap=2.5
xcell3 y2 y2_b y2 y2_b y3_b y3 en en_b vdd vss vbn vcn multiplicand_skewed_cell cap=2.5
xcell4 y3 y3_b y3 y3_b y4_b y4 en en_b vdd vss vbn vcn multiplicand_skewed_cell cap=2.5
xcell5 y4 y4_b y4 y4_b y5_b y5 en en_b vdd vss vbn vcn multiplicand_skewed_cell cap=2.5
xcell6 y5 y5_b y5 y5_b y6_b y6 en en_b vdd vss vbn vcn multiplicand_skewed_cell cap=2.5
xcell7 y6 y6_b y6 y6_b y7_b y7 en en_b vdd vss vbn vcn multiplicand_skewed_cell cap=2.5
xcell8 y7 y7_b y7 y7_b y8_b y8 en en_b vdd vss vbn vcn multiplicand_skewed_cell cap=2.5
xcell9 y8 y8_b y8 y8_b y9_b y9 en en_b vdd vss vbn vcn multiplicand_skewed_cell cap=2.5
xcell10 y9 y9_b y9 y9_b y10_b y10 en en_b vdd vss vbn vcn multiplicand_skewed_cell cap=2.5
xcell11 y10 y10_b y10 y10_b y11_b y11 en en_b vdd vss vbn vcn multiplicand_skewed_cell cap=2.5
xcell12 y11 y11_b y11 y11_b y12_b y12 en en_b vdd vss vbn vcn multiplicand_skewed_cell cap=2.5
xcell13 y12 y12_b y12 y12_b y13_b y13 en en_b vdd vss vbn vcn multiplicand_skewed_cell cap=2.5
xcell14 y13 y13_b y13 y13_b y14_b y14 en en_b vdd vss vbn vcn multiplicand_skewed_cell cap=2.5
xcell15 y14 y14_b y14 y14_b y15_b y15 en en_b vdd vss vbn vcn multiplicand_skewed_cell cap=2.5
xcell16 y15 y15_b y15 y15_b y16_b y16 en en_b vdd vss vbn vcn multiplicand_skewed_cell cap=2.5
xcell17 y16 y16_b y16 y16_b y17_b y17 en en_b vdd vss vbn vcn multiplicand_skewed_cell cap=2.5
xcell18 y17 y17_b y17 y17_b y18_b y18 en en_b vdd vss vbn vcn multiplicand_skewed_cell cap=2.5
xcell19 y18 y18_b y18 y18_b y19_b y19 en en_b vdd vss vbn vcn multiplicand_skewed_cell cap=2.5
xcell20 y19 y19_b y19 y19_b y20_b y20 en en_b vdd vss vbn vcn multiplicand_skewed_cell cap=2.5
xcell21 y20 y20_b y20 y20_b y21_b y21 en en_b vdd vss vbn vcn multiplicand_skewed_cell cap=2.5
xcell22 y21 y21_b y21 y21_b y22_b y22 en en_b vdd vss vbn vcn multiplicand_skewed_cell cap=2.5
xcell23 y22 y22_b y22 y22_b y23_b y23 en en_b vdd vss vbn vcn multiplicand_skewed_cell cap=2.5
xcell24 y23 y23_b y23 y23_b y24_b y24 en en_b vdd vss vbn vcn multiplicand_skewed_cell cap=2.5
xcell25 y24 y24_b y24 y24_b y25_b y25 en en_b vdd vss vbn vcn multiplicand_skewed_cell cap=2.5
xcell26 y25 y25_b y25 y25_b y26_b y26 en en_b vdd vss vbn vcn multiplicand_skewed_cell cap=2.5
xcell27 y26 y26_b y26 y26_b y27_b y27 en en_b vdd vss vbn vcn multiplicand_skewed_cell cap=2.5
xcell28 y27 y27_b y27 y27_b y28_b y28 en en_b vdd vss vbn vcn multiplicand_skewed_cell cap=2.5
xcell29 y28 y28_b y28 y28_b y29_b y29 en en_b vdd vss vbn vcn multiplicand_skewed_cell cap=2.5
xcell30 y29 y29_b y29 y29_b y30_b y30 en en_b vdd vss vbn vcn multiplicand_skewed_cell cap=2.5
xcell31 y30 y30_b y30 y30_b y31_b y31 en en_b vdd vss vbn vcn multiplicand_skewed_cell cap=2.5
xcell32 y31 y31_b y31 y31_b y32_b y32 en en_b vdd vss vbn vcn multiplicand_skewed_cell cap=2.5
xcell33 y32 y32_b y32 y32_b y33_b y33 en en_b vdd vss vbn vcn multiplicand_skewed_cell cap=2.5
xcell34 y33 y33_b y33 y33_b y34_b y34 en en_b vdd vss vbn vcn multiplicand_skewed_cell cap=2.5
xcell35 y34 y34_b y34 y34_b y35_b y35 en en_b vdd vss vbn vcn multiplicand_skewed_cell cap=2.5
xcell36 y35 y35_b y35 y35_b y36_b y36 en en_b vdd vss vbn vcn multiplicand_skewed_cell cap=2.5
xcell37 y36 y36_b y36 y36_b y37_b y37 en en_b vdd vss vbn vcn multiplicand_skewed_cell cap=2.5
xcell38 y37 y37_b y37 y37_b y38_b y38 en en_b vdd vss vbn vcn multiplicand_skewed_cell cap=2.5
xcell39 y38 y38_b y38 y38_b y39_b y39 en en_b vdd vss vbn vcn multiplicand_skewed_cell cap=2.5
xcell40 y39 y39_b y39 y39_b y40_b y40 en en_b vdd vss vbn vcn multiplicand_skewed_cell cap=2.5
xcell41 y40 y40_b y40 y40_b y41_b y41 en en_b vdd vss vbn vcn multiplicand_skewed_cell cap=2.5
xcell42 y41 y41_b y41 y41_b y42_b y42 en en_b vdd vss vbn vcn multiplicand_skewed_cell cap=2.5
xcell43 y42 y42_b y42 y42_b y43_b y43 en en_b vdd vss vbn vcn multiplicand_skewed_cell cap=2.5
xcell44 y43 y43_b y43 y43_b far_b far en en_b vdd vss vbn vcn multiplicand_skewed_cell cap=2.5

cen en vss 40f    $ estimated wire load
cen_b en_b vss 40f    $ estimated wire load
.ends multiplicand_plain_line
