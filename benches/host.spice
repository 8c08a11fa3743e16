* Host side of the macro pins: 500 ohm source impedance and the next stage on each output
.subckt host vdd clk_s rst_s pd_s clear_s t1_s t2_s clk rst_n pd clear t1 t2
+ out busy code2 code1 code0 overflow
rclk clk_s clk 500
rrst rst_s rst_n 500
rpd pd_s pd 500
rclear clear_s clear 500
rt1 t1_s t1 500
rt2 t2_s t2 500
xloads vdd out busy code2 code1 code0 overflow host_loads
.ends host

* The same host with kit buffers driving the pins
.subckt host_buffered vdd clk_s rst_s pd_s clear_s t1_s t2_s clk rst_n pd clear t1 t2
+ out busy code2 code1 code0 overflow
xclk clk_s 0 0 vdd vdd clk sky130_fd_sc_hd__buf_2
xrst rst_s 0 0 vdd vdd rst_n sky130_fd_sc_hd__buf_2
xpd pd_s 0 0 vdd vdd pd sky130_fd_sc_hd__buf_2
xclear clear_s 0 0 vdd vdd clear sky130_fd_sc_hd__buf_2
xt1 t1_s 0 0 vdd vdd t1 sky130_fd_sc_hd__buf_2
xt2 t2_s 0 0 vdd vdd t2 sky130_fd_sc_hd__buf_2
xloads vdd out busy code2 code1 code0 overflow host_loads
.ends host_buffered

* next stage on each output
.subckt host_loads vdd out busy code2 code1 code0 overflow
xout out 0 0 vdd vdd out_n sky130_fd_sc_hd__inv_1
cout out 0 20f
xbusy busy 0 0 vdd vdd busy_n sky130_fd_sc_hd__inv_1
xovf overflow 0 0 vdd vdd overflow_n sky130_fd_sc_hd__inv_1
xcode2 code2 0 0 vdd vdd code2_n sky130_fd_sc_hd__inv_1
xcode1 code1 0 0 vdd vdd code1_n sky130_fd_sc_hd__inv_1
xcode0 code0 0 0 vdd vdd code0_n sky130_fd_sc_hd__inv_1
.ends host_loads
