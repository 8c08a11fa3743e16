acc_convergence: hold error of one accumulator ramp register at two solver tolerances
.include $ROOT/spice/accumulator_ramp_register.spice

* The acc_block cycles with four stops, 20 to 27.5 ns into the write, run first at reltol 1e-3
* with xtrtol 7 and then at reltol 1e-4. hold_solver_ps is the largest change of a hold error
* between the two.

vsupply vdd 0 {vdd}
vl vddl 0 {vdd}

* bias stand-in
* The reference into one unit diode, a unit pfet mirror for vbp, and a replica stack whose
* long bottom device sets the cascode source about 120 mV above the starver's saturation.
iref vdd vbn 0.5u
Xbias_n vbn vbn 0 0 sky130_fd_pr__nfet_01v8 w=0.5 l=1 as=0.145 ad=0.145 ps=1.58 pd=1.58
Xbias_pm vbp vbn 0 0 sky130_fd_pr__nfet_01v8 w=0.5 l=1 as=0.145 ad=0.145 ps=1.58 pd=1.58
Xbias_p vbp vbp vddl vddl sky130_fd_pr__pfet_01v8 w=1.5 l=1 as=0.435 ad=0.435 ps=3.58 pd=3.58
Xbias_cm vcn vbp vddl vddl sky130_fd_pr__pfet_01v8 w=1.5 l=1 as=0.435 ad=0.435 ps=3.58 pd=3.58
Xbias_ct vcn vcn vcn_source 0 sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 as=0.145 ad=0.145 ps=1.58 pd=1.58
Xbias_cb vcn_source vcn 0 0 sky130_fd_pr__nfet_01v8 w=0.5 l=15 as=0.145 ad=0.145 ps=1.58 pd=1.58

* controls
vflush flush_src 0 pwl(0 0
+ 5n 0 5.2n {vdd} 25n {vdd} 25.2n 0
+ 225n 0 225.2n {vdd} 245n {vdd} 245.2n 0
+ 450n 0 450.2n {vdd} 470n {vdd} 470.2n 0
+ 685n 0 685.2n {vdd} 705n {vdd} 705.2n 0
+ 920n 0 920.2n {vdd} 940n {vdd} 940.2n 0
+ 1155n 0 1155.2n {vdd} 1175n {vdd} 1175.2n 0)
rflush flush_src flush 500
vtrig trig_src 0 pwl(0 0
+ 30n 0 30.2n {vdd} 220n {vdd} 220.2n 0
+ 295n 0 295.2n {vdd} 445n {vdd} 445.2n 0
+ 530n 0 530.2n {vdd} 680n {vdd} 680.2n 0
+ 765n 0 765.2n {vdd} 915n {vdd} 915.2n 0
+ 1000n 0 1000.2n {vdd} 1150n {vdd} 1150.2n 0
+ 1235n 0 1235.2n {vdd} 1385n {vdd} 1385.2n 0)
rtrig trig_src trig 500
vwrite_en write_en_src 0 pwl(0 0
+ 248n 0 248.2n {vdd} 292n {vdd} 292.2n 0
+ 473n 0 473.2n {vdd} 527n {vdd} 527.2n 0
+ 708n 0 708.2n {vdd} 762n {vdd} 762.2n 0
+ 943n 0 943.2n {vdd} 997n {vdd} 997.2n 0
+ 1178n 0 1178.2n {vdd} 1232n {vdd} 1232.2n 0)
rwrite_en write_en_src wr_a_en 500
vwrite write_src 0 pwl(0 0
+ 250n 0 250.2n {vdd} 290n {vdd} 290.2n 0
+ 475n 0 475.2n {vdd} 495n {vdd} 495.2n 0
+ 505n 0 505.2n {vdd} 525n {vdd} 525.2n 0
+ 710n 0 710.2n {vdd} 732.5n {vdd} 732.7n 0
+ 742.5n 0 742.7n {vdd} 760n {vdd} 760.2n 0
+ 945n 0 945.2n {vdd} 970n {vdd} 970.2n 0
+ 980n 0 980.2n {vdd} 995n {vdd} 995.2n 0
+ 1180n 0 1180.2n {vdd} 1207.5n {vdd} 1207.7n 0
+ 1217.5n 0 1217.7n {vdd} 1230n {vdd} 1230.2n 0)
rwrite write_src wr_a 500
varm arm 0 {vdd}
vpark park 0 0

xdut wr_a wr_a_en 0 0 trig flush arm park read full vdd vddl 0 vbn vcn accumulator_ramp_register

* loads: the other register's write gate and the sequencer input
xread_load read 0 0 vdd vdd read_n sky130_fd_sc_hd__inv_1
cread read 0 6f
xfull_load full 0 0 vdd vdd full_n sky130_fd_sc_hd__inv_1

.save v(vdd) v(read)
.tran 10p 1395n 0 200p

.control
* loose: the setting the whole macro must run at
option reltol=1e-3
set xtrtol=7
run
let half = v(vdd)[0] / 2
meas tran read0 TRIG v(read) VAL=$&half RISE=1 TARG v(read) VAL=$&half FALL=1
meas tran read1 TRIG v(read) VAL=$&half RISE=2 TARG v(read) VAL=$&half FALL=2
meas tran read2 TRIG v(read) VAL=$&half RISE=3 TARG v(read) VAL=$&half FALL=3
meas tran read3 TRIG v(read) VAL=$&half RISE=4 TARG v(read) VAL=$&half FALL=4
meas tran read4 TRIG v(read) VAL=$&half RISE=5 TARG v(read) VAL=$&half FALL=5
meas tran read5 TRIG v(read) VAL=$&half RISE=6 TARG v(read) VAL=$&half FALL=6
let loose = vector(4)
let k = 0
while k < 4
  let j = k + 2
  let loose[k] = (read1 - read{$&j}) * 1e12
  let k = k + 1
end
let full_loose = read0 * 1e9

* tight
option reltol=1e-4
unset xtrtol
reset
run
let half = v(vdd)[0] / 2
meas tran read0 TRIG v(read) VAL=$&half RISE=1 TARG v(read) VAL=$&half FALL=1
meas tran read1 TRIG v(read) VAL=$&half RISE=2 TARG v(read) VAL=$&half FALL=2
meas tran read2 TRIG v(read) VAL=$&half RISE=3 TARG v(read) VAL=$&half FALL=3
meas tran read3 TRIG v(read) VAL=$&half RISE=4 TARG v(read) VAL=$&half FALL=4
meas tran read4 TRIG v(read) VAL=$&half RISE=5 TARG v(read) VAL=$&half FALL=5
meas tran read5 TRIG v(read) VAL=$&half RISE=6 TARG v(read) VAL=$&half FALL=6
let tight = vector(4)
let k = 0
while k < 4
  let j = k + 2
  let tight[k] = (read1 - read{$&j}) * 1e12
  let k = k + 1
end
let full_tight = read0 * 1e9

let k = 0
while k < 4
  let a = loose[k]
  let b = tight[k]
  echo "hold_error_loose_$&k = $&a"
  echo "hold_error_tight_$&k = $&b"
  let k = k + 1
end
let hold_fixed_loose_ps = mean(loose)
let hold_fixed_tight_ps = mean(tight)
let hold_solver_ps = vecmax(abs(loose - tight))
let full_scale_solver_ps = (full_loose - full_tight) * 1e3
echo "hold_fixed_loose_ps = $&hold_fixed_loose_ps"
echo "hold_fixed_tight_ps = $&hold_fixed_tight_ps"
echo "hold_solver_ps = $&hold_solver_ps"
echo "full_scale_solver_ps = $&full_scale_solver_ps"
.endc

.end
