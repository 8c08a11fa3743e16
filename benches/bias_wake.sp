bias_wake: settling of every bias leg after pd falls
.include $ROOT/benches/iref_source.spice

vsupply vdd 0 {vdd}
vpd pd_pin 0 pwl(0 {vdd} 200n {vdd} 200.2n 0)
rpd pd_pin pd 500

xiref vdd iref iref_source
xdut vdd 0 iref pd vddl vbn_ring vbp_ring vbn_mult vbp_mult vbn_accx vbp_accx vbn_accy vbp_accy bias_tree

* block loads, every line held with its enable low
xload_ring 0 ring_out vddl 0 vbn_ring vbp_ring gated_ring
xload_mult 0 0 vdd mult_far vddl 0 vbn_mult vbp_mult multiplicand_line
xdec_mult vbp_mult vdd sky130_fd_pr__cap_mim_m3_1 w=22 l=22
xload_accx 0 0 vdd accx_far vddl 0 vbn_accx vbp_accx accumulator_line
xload_accy 0 0 vdd accy_far vddl 0 vbn_accy vbp_accy accumulator_line

* unit replicas, drains held at vdd/2 by their own sources
vhalf half 0 {vdd/2}
vsn_ring dn_ring 0 {vdd/2}
vsn_mult dn_mult 0 {vdd/2}
vsn_accx dn_accx 0 {vdd/2}
vsn_accy dn_accy 0 {vdd/2}
xsn_ring dn_ring vbn_ring 0 0 sky130_fd_pr__nfet_01v8 w=1 l=1 as=0.29 ad=0.29 ps=2.58 pd=2.58
xsn_mult dn_mult vbn_mult 0 0 sky130_fd_pr__nfet_01v8 w=1 l=1 as=0.29 ad=0.29 ps=2.58 pd=2.58
xsn_accx dn_accx vbn_accx 0 0 sky130_fd_pr__nfet_01v8 w=1 l=1 as=0.29 ad=0.29 ps=2.58 pd=2.58
xsn_accy dn_accy vbn_accy 0 0 sky130_fd_pr__nfet_01v8 w=1 l=1 as=0.29 ad=0.29 ps=2.58 pd=2.58
vsp_ring sp_ring 0 {vdd}
vsp_mult sp_mult 0 {vdd}
vsp_accx sp_accx 0 {vdd}
vsp_accy sp_accy 0 {vdd}
xsp_ring half vbp_ring sp_ring sp_ring sky130_fd_pr__pfet_01v8 w=2 l=1 as=0.58 ad=0.58 ps=4.58 pd=4.58
xsp_mult half vbp_mult sp_mult sp_mult sky130_fd_pr__pfet_01v8 w=2 l=1 as=0.58 ad=0.58 ps=4.58 pd=4.58
xsp_accx half vbp_accx sp_accx sp_accx sky130_fd_pr__pfet_01v8 w=2 l=1 as=0.58 ad=0.58 ps=4.58 pd=4.58
xsp_accy half vbp_accy sp_accy sp_accy sky130_fd_pr__pfet_01v8 w=2 l=1 as=0.58 ad=0.58 ps=4.58 pd=4.58

.save i(vsupply) i(vsn_ring) i(vsn_mult) i(vsn_accx) i(vsn_accy) i(vsp_ring) i(vsp_mult) i(vsp_accx) i(vsp_accy) v(pd) v(vddl)
* Gear integration, because trapezoidal rule rings in the currents of the replica sources.
.option method=gear
.tran 1n 2200n 0 2n

.control
run
* Final currents come from the last 100 ns, and a leg counts as settled once it stays within 1 %.
let tpd = 200.1e-9
let last = 0
foreach leg vsn_ring vsn_mult vsn_accx vsn_accy vsp_ring vsp_mult vsp_accx vsp_accy
  meas tran final_cur avg i($leg) from=2100n to=2200n
  let error = abs(i($leg) / final_cur - 1)
  let outside = (error gt 0.01) * time
  let last = max(last, vecmax(outside))
  let unit_ua = abs(final_cur) * 1e6
  echo "unit_$leg = $&unit_ua"
end
meas tran supply avg i(vsupply) from=2100n to=2200n
let static_ua = -supply * 1e6
let settle_ns = (last - tpd) * 1e9
echo "settle_ns = $&settle_ns"
echo "static_ua = $&static_ua"
.endc
.end
