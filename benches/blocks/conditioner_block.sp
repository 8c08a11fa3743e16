conditioner_block: pulse-width distortion of the edge conditioner

vsupply vdd 0 {vdd}
vin in_pin 0 pwl(0 0 2n 0 2.2n {vdd} 4n {vdd} 4.2n 0 10n 0 10.2n {vdd} 22n {vdd} 22.2n 0)
rin in_pin in 500

xdut in out vdd 0 edge_conditioner

* load: a kit and2 input and a kit inverter
xand out vdd 0 0 vdd vdd and_out sky130_fd_sc_hd__and2_1
xinv out 0 0 vdd vdd inv_out sky130_fd_sc_hd__inv_1

.save v(in) v(out)
.tran 1p 26n 0 5p

* edge times at the pins
.meas tran in_rise1 when v(in)={vdd/2} rise=1
.meas tran in_fall1 when v(in)={vdd/2} fall=1
.meas tran out_rise1 when v(out)={vdd/2} rise=1
.meas tran out_fall1 when v(out)={vdd/2} fall=1
.meas tran in_rise2 when v(in)={vdd/2} rise=2
.meas tran in_fall2 when v(in)={vdd/2} fall=2
.meas tran out_rise2 when v(out)={vdd/2} rise=2
.meas tran out_fall2 when v(out)={vdd/2} fall=2

* width change of the 2 ns and 12 ns pulses
.meas tran distortion_2ns_ps param='((out_fall1-out_rise1)-(in_fall1-in_rise1))*1e12'
.meas tran distortion_12ns_ps param='((out_fall2-out_rise2)-(in_fall2-in_rise2))*1e12'
.meas tran distortion_ps param='abs(distortion_2ns_ps) > abs(distortion_12ns_ps) ? distortion_2ns_ps : distortion_12ns_ps'
.meas tran delay_ps param='(out_rise1-in_rise1)*1e12'
.end
