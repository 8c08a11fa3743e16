* SAHMAC top level
.include $ROOT/spice/multiplicand_register.spice
.include $ROOT/spice/accumulator_register.spice

.subckt sahmac vdd vss iref pd rst_n clk t1 t2 clear out busy code2 code1 code0 overflow

* bias and the switched line supply
xbias vdd vss iref pd vddl vbn_ring vbp_ring vbn_mult vbp_mult vbn_accx vbp_accx vbn_accy vbp_accy
+ bias_tree

* pulse inputs
xcond1 t1 t1c vdd vss edge_conditioner
xcond2 t2 t2c vdd vss edge_conditioner

* gated ring, enabled by t2 while the sequencer lets it run
xringen t2c ring_run vss vss vdd vdd ring_en sky130_fd_sc_hd__and2_1
xring ring_en ring vddl vss vbn_ring vbp_ring gated_ring

* time registers
xmult t1c write_open lap lap_req m_flush m_out vdd vddl vss vbn_mult vbp_mult multiplicand_register
xaccx m_out x_wr_m y_read x_wr_y x_trig x_flush x_read x_full vdd vddl vss vbn_accx vbp_accx
+ accumulator_register
xaccy x_read y_wr_x vss vss y_trig y_flush y_read y_full vdd vddl vss vbn_accy vbp_accy
+ accumulator_register

* output gate
xoutg y_read out_gate vss vss vdd vdd out sky130_fd_sc_hd__and2_2

* analog to sequencer, through kit inverters
xin_clk   clk     vss vss vdd vdd clk_n     sky130_fd_sc_hd__inv_1
xin_rst   rst_n   vss vss vdd vdd rst_n_n   sky130_fd_sc_hd__inv_1
xin_pd    pd      vss vss vdd vdd pd_n      sky130_fd_sc_hd__inv_1
xin_clear clear   vss vss vdd vdd clear_n   sky130_fd_sc_hd__inv_1
xin_t1    t1c     vss vss vdd vdd t1_n      sky130_fd_sc_hd__inv_1
xin_t2    t2c     vss vss vdd vdd t2_n      sky130_fd_sc_hd__inv_1
xin_ring  ring    vss vss vdd vdd ring_n    sky130_fd_sc_hd__inv_1
xin_mout  m_out   vss vss vdd vdd m_out_n   sky130_fd_sc_hd__inv_1
xin_xfull x_full  vss vss vdd vdd x_full_n  sky130_fd_sc_hd__inv_1
xin_yfull y_full  vss vss vdd vdd y_full_n  sky130_fd_sc_hd__inv_1

* sequencer through d_cosim
* Bridge thresholds sit at mid-supply and their delays are set, because XSPICE defaults to 1 ns.
aadc [clk_n rst_n_n pd_n clear_n t1_n t2_n ring_n m_out_n x_full_n y_full_n]
+ [d_clk_n d_rst_n_n d_pd_n d_clear_n d_t1_n d_t2_n d_ring_n d_m_out_n d_x_full_n d_y_full_n] sahmac_adc
aseq [d_clk_n d_rst_n_n d_pd_n d_clear_n d_t1_n d_t2_n d_ring_n d_m_out_n d_x_full_n d_y_full_n]
+ [d_busy d_code2 d_code1 d_code0 d_overflow d_write_open d_ring_run d_lap d_lap_req d_m_flush
+ d_x_wr_m d_x_wr_y d_x_trig d_x_flush d_y_wr_x d_y_trig d_y_flush d_out_gate] sahmac_sequencer
adac [d_busy d_code2 d_code1 d_code0 d_overflow d_write_open d_ring_run d_lap d_lap_req d_m_flush
+ d_x_wr_m d_x_wr_y d_x_trig d_x_flush d_y_wr_x d_y_trig d_y_flush d_out_gate]
+ [s_busy s_code2 s_code1 s_code0 s_overflow s_write_open s_ring_run s_lap s_lap_req s_m_flush
+ s_x_wr_m s_x_wr_y s_x_trig s_x_flush s_y_wr_x s_y_trig s_y_flush s_out_gate] sahmac_dac
.model sahmac_adc adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p)
.model sahmac_dac dac_bridge(out_low=0 out_high={vdd} t_rise=100p t_fall=100p)
.model sahmac_sequencer d_cosim simulation="$ROOT/build/cosim/sahmac_cosim.so" delay=10p

* sequencer to analog, through kit buffers
xo_busy  s_busy       vss vss vdd vdd busy       sky130_fd_sc_hd__buf_2
xo_code2 s_code2      vss vss vdd vdd code2      sky130_fd_sc_hd__buf_2
xo_code1 s_code1      vss vss vdd vdd code1      sky130_fd_sc_hd__buf_2
xo_code0 s_code0      vss vss vdd vdd code0      sky130_fd_sc_hd__buf_2
xo_ovf   s_overflow   vss vss vdd vdd overflow   sky130_fd_sc_hd__buf_2
xo_wo    s_write_open vss vss vdd vdd write_open sky130_fd_sc_hd__buf_1
xo_rr    s_ring_run   vss vss vdd vdd ring_run   sky130_fd_sc_hd__buf_1
xo_lap   s_lap        vss vss vdd vdd lap        sky130_fd_sc_hd__buf_1
xo_lreq  s_lap_req    vss vss vdd vdd lap_req    sky130_fd_sc_hd__buf_1
xo_mfl   s_m_flush    vss vss vdd vdd m_flush    sky130_fd_sc_hd__buf_1
xo_xwm   s_x_wr_m     vss vss vdd vdd x_wr_m     sky130_fd_sc_hd__buf_1
xo_xwy   s_x_wr_y     vss vss vdd vdd x_wr_y     sky130_fd_sc_hd__buf_1
xo_xtr   s_x_trig     vss vss vdd vdd x_trig     sky130_fd_sc_hd__buf_1
xo_xfl   s_x_flush    vss vss vdd vdd x_flush    sky130_fd_sc_hd__buf_1
xo_ywx   s_y_wr_x     vss vss vdd vdd y_wr_x     sky130_fd_sc_hd__buf_1
xo_ytr   s_y_trig     vss vss vdd vdd y_trig     sky130_fd_sc_hd__buf_1
xo_yfl   s_y_flush    vss vss vdd vdd y_flush    sky130_fd_sc_hd__buf_1
xo_outg  s_out_gate   vss vss vdd vdd out_gate   sky130_fd_sc_hd__buf_1

* wire loads, estimated for a 150 um by 100 um macro
cw_mout  m_out    vss 8f
cw_xread x_read   vss 6f
cw_yread y_read   vss 6f
cw_ring  ring     vss 4f
cw_t1c   t1c      vss 6f
cw_t2c   t2c      vss 4f
cw_lreq  lap_req  vss 5f
cw_xtrig x_trig   vss 5f
cw_ytrig y_trig   vss 5f
cw_xful  x_full   vss 4f
cw_yful  y_full   vss 4f
.ends sahmac
