ring_cascode_block: period and first edge of the cascoded gated ring
.include $ROOT/benches/iref_source.spice

vsupply vdd 0 {vdd}
vpd pd 0 0
ven en_pin 0 pwl(0 0 20n 0 20.2n {vdd} 120n {vdd} 120.2n 0)
ren en_pin en 500

xiref vdd iref iref_source
xbias vdd 0 iref pd vddl vbn_ring vcn_ring vbp_ring vcp_ring vbn_mult vcn_mult vbp_mult vcp_mult
+ vbn_acc vcn_acc vbp_acc vcp_acc bias_cascode_tree
xdut en out vddl 0 vbn_ring vcn_ring vbp_ring vcp_ring gated_ring_cascode

* sequencer input
xload out 0 0 vdd vdd load_out sky130_fd_sc_hd__inv_1

.save v(en) v(out) v(xdut.x0)
.tran 10p 140n 0 20p

.meas tran en_rise when v(en)={vdd/2} rise=1
.meas tran edge1 when v(out)={vdd/2} rise=1
.meas tran edge2 when v(out)={vdd/2} rise=2
.meas tran edge3 when v(out)={vdd/2} rise=3
.meas tran edge4 when v(out)={vdd/2} rise=4
.meas tran edge5 when v(out)={vdd/2} rise=5
.meas tran first_ns param='(edge1-en_rise)*1e9'
.meas tran period_ns param='(edge5-edge1)/4*1e9'
.end
