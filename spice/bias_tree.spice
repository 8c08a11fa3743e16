* bias_tree: iref mirror, four filtered legs, two-step wake-up boost and vddl header

.subckt bias_tree vdd vss iref pd vddl vbn_ring vbp_ring vbn_mult vbp_mult vbn_accx vbp_accx vbn_accy vbp_accy

* power-down decode
xpdinv pd vss vss vdd vdd pd_n sky130_fd_sc_hd__inv_1

* reference branch, wide-swing cascode
* The iref switch opens in power-down so the source stops drawing current.
xrefsw iref pd_n vbn vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
xrefcas vbn vcasn nref vss sky130_fd_pr__nfet_01v8 w=2 l=1 as=0.58 ad=0.58 ps=4.58 pd=4.58      $ same as the pfet branch cascode
xref nref vbn vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 as=0.29 ad=0.29 ps=2.58 pd=2.58           $ unit device defines vbn

* cascode gate, two stacked diodes at half a unit current
xcasp vcasn vbp vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1 as=0.29 ad=0.29 ps=2.58 pd=2.58
xcasd1 vcasn vcasn casmid vss sky130_fd_pr__nfet_01v8 w=1 l=1 as=0.29 ad=0.29 ps=2.58 pd=2.58
xcasd2 casmid casmid vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 as=0.29 ad=0.29 ps=2.58 pd=2.58

* pfet branch, one unit current into a unit pfet diode
xpcas vbp vcasn pmid vss sky130_fd_pr__nfet_01v8 w=2 l=1 as=0.58 ad=0.58 ps=4.58 pd=4.58       $ holds the mirror drain at the reference's
xpmir pmid vbn vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 as=0.29 ad=0.29 ps=2.58 pd=2.58
xpdio vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 as=0.58 ad=0.58 ps=4.58 pd=4.58           $ unit device defines vbp

* core clamps
xclampn vbn pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 as=0.12 ad=0.12 ps=1.42 pd=1.42
xclampp vbp pd_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 as=0.12 ad=0.12 ps=1.42 pd=1.42

* legs
* Each leg is a 100 kohm, 0.2 pF low-pass from the core, so a kick on one leg reaches
* the others only through two filters. The leg switch opens the path during the fine boost.
xleg_n_ring vbn vss fine_n vbn_ring pd bias_leg_n
xleg_p_ring vbp vdd vss fine_n vbp_ring pd_n bias_leg_p
xleg_n_mult vbn vss fine_n vbn_mult pd bias_leg_n
xleg_p_mult vbp vdd vss fine_n vbp_mult pd_n bias_leg_p
xleg_n_accx vbn vss fine_n vbn_accx pd bias_leg_n
xleg_p_accx vbp vdd vss fine_n vbp_accx pd_n bias_leg_p
xleg_n_accy vbn vss fine_n vbn_accy pd bias_leg_n
xleg_p_accy vbp vdd vss fine_n vbp_accy pd_n bias_leg_p

* wake-up timers
* After pd falls, coarse is high for about 200 ns and fine for about 450 ns.
xcoarse_r pd_n coarse_dly vss sky130_fd_pr__res_high_po w=0.35 l=300
xcoarse_c coarse_dly vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22
xcoarse_nor pd coarse_dly vss vss vdd vdd coarse sky130_fd_sc_hd__nor2_1
xcoarse_inv coarse vss vss vdd vdd coarse_n sky130_fd_sc_hd__inv_1
xfine_r pd_n fine_dly vss sky130_fd_pr__res_high_po w=0.35 l=560
xfine_c fine_dly vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22
xfine_nor pd fine_dly vss vss vdd vdd fine sky130_fd_sc_hd__nor2_1
xfine_inv fine vss vss vdd vdd fine_n sky130_fd_sc_hd__inv_1

* coarse replicas
* Wide diodes fed from resistors slew the core and every leg to within some 20 mV.
* Their width and supply dependence leave an error that the fine step removes.
xcrsn_r vdd crsn_top vss sky130_fd_pr__res_high_po w=1 l=115
xcrsn_sw crsn coarse_n crsn_top vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 as=2.32 ad=2.32 ps=16.58 pd=16.58
xcrsn crsn crsn vss vss sky130_fd_pr__nfet_01v8 w=64 l=1 as=18.56 ad=18.56 ps=129.16 pd=129.16
xcrsp_r crsp_bot vss vss sky130_fd_pr__res_high_po w=1 l=60
xcrsp_sw crsp coarse crsp_bot vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 as=1.16 ad=1.16 ps=8.58 pd=8.58
xcrsp crsp crsp vdd vdd sky130_fd_pr__pfet_01v8 w=64 l=1 as=18.56 ad=18.56 ps=129.16 pd=129.16

xcsw_n_core crsn coarse vbn vss bias_switch_wide
xcsw_n_ring crsn coarse vbn_ring vss bias_switch_wide
xcsw_n_mult crsn coarse vbn_mult vss bias_switch_wide
xcsw_n_accx crsn coarse vbn_accx vss bias_switch_wide
xcsw_n_accy crsn coarse vbn_accy vss bias_switch_wide
xcsw_p_core crsp coarse vbp vss bias_switch_wide
xcsw_p_ring crsp coarse vbp_ring vss bias_switch_wide
xcsw_p_mult crsp coarse vbp_mult vss bias_switch_wide
xcsw_p_accx crsp coarse vbp_accx vss bias_switch_wide
xcsw_p_accy crsp coarse vbp_accy vss bias_switch_wide

* fine replicas
* Eight unit devices each, mirrored from the core, so they sit within about 1 mV of it.
* Unit geometry matters here because a wide device sits 10 to 40 mV off a unit one.
xfsn_src vdd vbp fsn_drain bias_unit_p8
xfsn_sw fsn_drain fine_n fsn vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58
xfsn_dio fsn vss bias_unit_n8
xfsp_src vss vbn fsp_drain bias_unit_n8_src
xfsp_sw fsp_drain fine fsp vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
xfsp_dio fsp vdd bias_unit_p8_dio

xfsw_n_ring fsn fine vbn_ring vss bias_switch
xfsw_n_mult fsn fine vbn_mult vss bias_switch
xfsw_n_accx fsn fine vbn_accx vss bias_switch
xfsw_n_accy fsn fine vbn_accy vss bias_switch
xfsw_p_ring fsp fine vbp_ring vss bias_switch
xfsw_p_mult fsp fine vbp_mult vss bias_switch
xfsw_p_accx fsp fine vbp_accx vss bias_switch
xfsw_p_accy fsp fine vbp_accy vss bias_switch

* delay line supply header
* At l=0.5 one pfet leaks about 30 pA at ff_hot. At w=64 it drops 10 mV near 50 uA at ss_cold.
xheader vddl pd vdd vdd sky130_fd_pr__pfet_01v8 w=64 l=0.5 as=18.56 ad=18.56 ps=129.16 pd=129.16
xvddl_c vddl vss sky130_fd_pr__cap_mim_m3_1 w=40 l=40
cvddl_wire vddl vss 50f    $ estimated wire load of the line supply
.ends bias_tree

* vbn leg: switch, filter and clamp
.subckt bias_leg_n core vss connect leg pd
xsw core connect mid vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42
xr mid leg vss sky130_fd_pr__res_high_po w=0.35 l=108
xc leg vss sky130_fd_pr__cap_mim_m3_1 w=7 l=7
xclamp leg pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 as=0.12 ad=0.12 ps=1.42 pd=1.42
cwire leg vss 20f    $ estimated wire load to the block
.ends bias_leg_n

* vbp leg: switch, filter referred to vdd, and clamp
* An nfet switch is used because vbp falls to 0.5 V at ss_cold, too low for a pfet.
.subckt bias_leg_p core vdd vss connect leg pd_n
xsw core connect mid vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42
xr mid leg vss sky130_fd_pr__res_high_po w=0.35 l=108
xc leg vdd sky130_fd_pr__cap_mim_m3_1 w=7 l=7
xclamp leg pd_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 as=0.12 ad=0.12 ps=1.42 pd=1.42
cwire leg vss 20f    $ estimated wire load to the block
.ends bias_leg_p

* boost switch, small to keep the charge it injects near 0.1 fC
.subckt bias_switch a g b vss
xsw a g b vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.35 as=0.12 ad=0.12 ps=1.42 pd=1.42
.ends bias_switch

* coarse switch, wide for speed, since the fine step removes what it injects
.subckt bias_switch_wide a g b vss
xsw a g b vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58
.ends bias_switch_wide

* eight unit pfets at one gate, as sources
.subckt bias_unit_p8 vdd g d
x1 d g vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 as=0.58 ad=0.58 ps=4.58 pd=4.58
x2 d g vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 as=0.58 ad=0.58 ps=4.58 pd=4.58
x3 d g vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 as=0.58 ad=0.58 ps=4.58 pd=4.58
x4 d g vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 as=0.58 ad=0.58 ps=4.58 pd=4.58
x5 d g vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 as=0.58 ad=0.58 ps=4.58 pd=4.58
x6 d g vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 as=0.58 ad=0.58 ps=4.58 pd=4.58
x7 d g vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 as=0.58 ad=0.58 ps=4.58 pd=4.58
x8 d g vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 as=0.58 ad=0.58 ps=4.58 pd=4.58
.ends bias_unit_p8

* eight unit pfet diodes
.subckt bias_unit_p8_dio d vdd
xsrc vdd d d bias_unit_p8
.ends bias_unit_p8_dio

* eight unit nfets at one gate, as sinks
.subckt bias_unit_n8_src vss g d
x1 d g vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 as=0.29 ad=0.29 ps=2.58 pd=2.58
x2 d g vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 as=0.29 ad=0.29 ps=2.58 pd=2.58
x3 d g vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 as=0.29 ad=0.29 ps=2.58 pd=2.58
x4 d g vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 as=0.29 ad=0.29 ps=2.58 pd=2.58
x5 d g vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 as=0.29 ad=0.29 ps=2.58 pd=2.58
x6 d g vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 as=0.29 ad=0.29 ps=2.58 pd=2.58
x7 d g vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 as=0.29 ad=0.29 ps=2.58 pd=2.58
x8 d g vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 as=0.29 ad=0.29 ps=2.58 pd=2.58
.ends bias_unit_n8_src

* eight unit nfet diodes
.subckt bias_unit_n8 d vss
xsink vss d d bias_unit_n8_src
.ends bias_unit_n8
