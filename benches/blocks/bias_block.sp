bias_block: wake of the cascode bias tree with every leg loaded by its block
.include $ROOT/benches/iref_source.spice

* The host's reference has its own supply, so static_ua is the tree's supply current plus the
* 0.5 uA it sinks from iref.
vtree vdd 0 {vdd}
vhost vdd_host 0 {vdd}
vmeas vdd_meas 0 {vdd}
vpd pd_pin 0 dc 0 pwl(0 {vdd} 200n {vdd} 200.2n 0)
rpd pd_pin pd 500

xiref vdd_host iref_host iref_source
viref iref_host iref 0
xdut vdd 0 iref pd vddl vbn_ring vcn_ring vbp_ring vcp_ring vbn_mult vcn_mult vbp_mult vcp_mult
+ vbn_acc vcn_acc vbp_acc vcp_acc bias_cascode_tree

* block loads
* Each line carries the summed gates of its block, channels on, which is the most capacitance a
* gate can show. The ring is the real one, held with en low.
xring 0 ring_out vddl 0 vbn_ring vcn_ring vbp_ring vcp_ring gated_ring_cascode
xmult_bn 0 vbn_mult 0 0 sky130_fd_pr__nfet_01v8 w=10 l=1 m=40 as=2.9 ad=2.9 ps=20.58 pd=20.58
xmult_cn 0 vcn_mult 0 0 sky130_fd_pr__nfet_01v8 w=10 l=0.5 m=40 as=2.9 ad=2.9 ps=20.58 pd=20.58
xmult_bp vdd vbp_mult vdd vdd sky130_fd_pr__pfet_01v8 w=30 l=1 m=40 as=8.7 ad=8.7 ps=60.58 pd=60.58
xmult_cp vdd vcp_mult vdd vdd sky130_fd_pr__pfet_01v8 w=30 l=0.5 m=40 as=8.7 ad=8.7 ps=60.58 pd=60.58
xacc_bn 0 vbn_acc 0 0 sky130_fd_pr__nfet_01v8 w=30 l=1 m=32 as=8.7 ad=8.7 ps=60.58 pd=60.58
xacc_cn 0 vcn_acc 0 0 sky130_fd_pr__nfet_01v8 w=30 l=0.5 m=64 as=8.7 ad=8.7 ps=60.58 pd=60.58

* unit replicas under their cascodes, drains held at vdd/2 and pfet sources on their own supply
vn_ring dn_ring 0 {vdd/2}
vn_mult dn_mult 0 {vdd/2}
vn_acc dn_acc 0 {vdd/2}
xnc_ring dn_ring vcn_ring sn_ring 0 sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 as=0.15 ad=0.15 ps=1.58 pd=1.58
xns_ring sn_ring vbn_ring 0 0 sky130_fd_pr__nfet_01v8 w=0.5 l=1 as=0.15 ad=0.15 ps=1.58 pd=1.58
xnc_mult dn_mult vcn_mult sn_mult 0 sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 as=0.15 ad=0.15 ps=1.58 pd=1.58
xns_mult sn_mult vbn_mult 0 0 sky130_fd_pr__nfet_01v8 w=0.5 l=1 as=0.15 ad=0.15 ps=1.58 pd=1.58
xnc_acc dn_acc vcn_acc sn_acc 0 sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 as=0.15 ad=0.15 ps=1.58 pd=1.58
xns_acc sn_acc vbn_acc 0 0 sky130_fd_pr__nfet_01v8 w=0.5 l=1 as=0.15 ad=0.15 ps=1.58 pd=1.58
vp_ring dp_ring 0 {vdd/2}
vp_mult dp_mult 0 {vdd/2}
vp_acc dp_acc 0 {vdd/2}
xpc_ring dp_ring vcp_ring sp_ring vdd_meas sky130_fd_pr__pfet_01v8 w=1.5 l=0.5 as=0.44 ad=0.44 ps=3.58 pd=3.58
xps_ring sp_ring vbp_ring vdd_meas vdd_meas sky130_fd_pr__pfet_01v8 w=1.5 l=1 as=0.44 ad=0.44 ps=3.58 pd=3.58
xpc_mult dp_mult vcp_mult sp_mult vdd_meas sky130_fd_pr__pfet_01v8 w=1.5 l=0.5 as=0.44 ad=0.44 ps=3.58 pd=3.58
xps_mult sp_mult vbp_mult vdd_meas vdd_meas sky130_fd_pr__pfet_01v8 w=1.5 l=1 as=0.44 ad=0.44 ps=3.58 pd=3.58
xpc_acc dp_acc vcp_acc sp_acc vdd_meas sky130_fd_pr__pfet_01v8 w=1.5 l=0.5 as=0.44 ad=0.44 ps=3.58 pd=3.58
xps_acc sp_acc vbp_acc vdd_meas vdd_meas sky130_fd_pr__pfet_01v8 w=1.5 l=1 as=0.44 ad=0.44 ps=3.58 pd=3.58

.save i(vtree) i(viref) i(vn_ring) i(vn_mult) i(vn_acc) i(vp_ring) i(vp_mult) i(vp_acc)
+ v(pd) v(vbn_ring) v(vcn_ring) v(vbp_ring) v(vcp_ring) v(vbn_mult) v(vcn_mult) v(vbp_mult)
+ v(vcp_mult) v(vbn_acc) v(vcn_acc) v(vbp_acc) v(vcp_acc) v(sn_acc) v(sp_mult)
+ v(xdut.boost) v(xdut.join) v(xdut.vbn) v(xdut.vbp) v(xdut.bst_vbn) v(xdut.bst_vbp)

* The final values are the operating point with pd low (the dc value of vpd), not the end of the
* run: at ss_cold the cascode gate lines were still 135 mV low after 8 us, so a final value taken
* from the run's tail hid most of the wake. At tt a run at half the step and half the tolerance
* moved settle_ns from 847 to 854 ns, because the current nears its 0.1 % band slowly.
.option method=gear
.tran 1n 8200n 0 1n

.control
op
let static_ua = (i(viref) - i(vtree)) * 1e6
echo "static_ua = $&static_ua"
foreach line vbn_ring vcn_ring vbp_ring vcp_ring vbn_mult vcn_mult vbp_mult vcp_mult vbn_acc vcn_acc vbp_acc vcp_acc
  let settled = v($line)
  echo "$line = $&settled"
end
let final_vn_ring = i(vn_ring)
let final_vn_mult = i(vn_mult)
let final_vn_acc = i(vn_acc)
let final_vp_ring = i(vp_ring)
let final_vp_mult = i(vp_mult)
let final_vp_acc = i(vp_acc)
set dcplot = $curplot
run
let tpd = 200.1e-9
let last = 0
let tail_pct = 0
foreach leg vn_ring vn_mult vn_acc vp_ring vp_mult vp_acc
  let current = i($leg)
  let final = {$dcplot}.final_$leg
  let outside = (abs(current / final - 1) gt 0.001) * time
  let last = max(last, vecmax(outside))
  let tail_pct = max(tail_pct, abs(current[length(current) - 1] / final - 1) * 100)
  let unit_ua = abs(final) * 1e6
  echo "unit_$leg = $&unit_ua"
end
let settle_ns = (last - tpd) * 1e9
echo "settle_ns = $&settle_ns"
echo "tail_pct = $&tail_pct"
.endc
.end
