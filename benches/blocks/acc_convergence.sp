acc_convergence: hold error of one accumulator ramp register at two solver tolerances
.include $ROOT/spice/accumulator_ramp_register.spice
.include $ROOT/benches/accumulator_bias.spice

* The acc_block cycles with four held writes, 20 to 27.5 ns into the write, run first at reltol
* 1e-3 with xtrtol 7 and then at reltol 1e-4. hold_solver_ps is the largest change of a hold
* error between the two, and full_scale_solver_ps the change of the empty read.

vsupply vdd 0 {vdd}
vl vddl 0 {vdd}

* bias, the host's reference into kit devices
Xbias vdd vddl vbn vcn vbp accumulator_bias

* controls
* The first flush is high from the start, so the operating point is a flushed line.
vflush flush_src 0 pwl(0 {vdd} 20n {vdd} 20.2n 0
+ 220n 0 220.2n {vdd} 240n {vdd} 240.2n 0
+ 445n 0 445.2n {vdd} 465n {vdd} 465.2n 0
+ 670n 0 670.2n {vdd} 690n {vdd} 690.2n 0
+ 895n 0 895.2n {vdd} 915n {vdd} 915.2n 0
+ 1130n 0 1130.2n {vdd} 1150n {vdd} 1150.2n 0
+ 1365n 0 1365.2n {vdd} 1385n {vdd} 1385.2n 0
+ 1600n 0 1600.2n {vdd} 1620n {vdd} 1620.2n 0
+ 1835n 0 1835.2n {vdd} 1855n {vdd} 1855.2n 0)
rflush flush_src flush 500
vtrig trig_src 0 pwl(0 0
+ 25n 0 25.2n {vdd} 215n {vdd} 215.2n 0
+ 290n 0 290.2n {vdd} 440n {vdd} 440.2n 0
+ 515n 0 515.2n {vdd} 665n {vdd} 665.2n 0
+ 740n 0 740.2n {vdd} 890n {vdd} 890.2n 0
+ 975n 0 975.2n {vdd} 1125n {vdd} 1125.2n 0
+ 1210n 0 1210.2n {vdd} 1360n {vdd} 1360.2n 0
+ 1445n 0 1445.2n {vdd} 1595n {vdd} 1595.2n 0
+ 1680n 0 1680.2n {vdd} 1830n {vdd} 1830.2n 0
+ 1905n 0 1905.2n {vdd} 2055n {vdd} 2055.2n 0)
rtrig trig_src trig 500
vwrite_en write_en_src 0 pwl(0 0
+ 243n 0 243.2n {vdd} 287n {vdd} 287.2n 0
+ 468n 0 468.2n {vdd} 512n {vdd} 512.2n 0
+ 693n 0 693.2n {vdd} 737n {vdd} 737.2n 0
+ 918n 0 918.2n {vdd} 972n {vdd} 972.2n 0
+ 1153n 0 1153.2n {vdd} 1207n {vdd} 1207.2n 0
+ 1388n 0 1388.2n {vdd} 1442n {vdd} 1442.2n 0
+ 1623n 0 1623.2n {vdd} 1677n {vdd} 1677.2n 0
+ 1858n 0 1858.2n {vdd} 1902n {vdd} 1902.2n 0)
rwrite_en write_en_src wr_a_en 500
vwrite write_src 0 pwl(0 0
+ 245n 0 245.2n {vdd} 285n {vdd} 285.2n 0
+ 470n 0 470.2n {vdd} 510n {vdd} 510.2n 0
+ 695n 0 695.2n {vdd} 735n {vdd} 735.2n 0
+ 920n 0 920.2n {vdd} 940n {vdd} 940.2n 0
+ 950n 0 950.2n {vdd} 970n {vdd} 970.2n 0
+ 1155n 0 1155.2n {vdd} 1177.5n {vdd} 1177.7n 0
+ 1187.5n 0 1187.7n {vdd} 1205n {vdd} 1205.2n 0
+ 1390n 0 1390.2n {vdd} 1415n {vdd} 1415.2n 0
+ 1425n 0 1425.2n {vdd} 1440n {vdd} 1440.2n 0
+ 1625n 0 1625.2n {vdd} 1652.5n {vdd} 1652.7n 0
+ 1662.5n 0 1662.7n {vdd} 1675n {vdd} 1675.2n 0
+ 1860n 0 1860.2n {vdd} 1900n {vdd} 1900.2n 0)
rwrite write_src wr_a 500
varm arm 0 {vdd}
vpark park 0 0

xdut wr_a wr_a_en 0 0 trig flush arm park read full vdd vddl 0 vbn vcn accumulator_ramp_register

* loads: the other register's write gate and the sequencer input
xread_load read 0 0 vdd vdd read_n sky130_fd_sc_hd__inv_1
cread read 0 6f
xfull_load full 0 0 vdd vdd full_n sky130_fd_sc_hd__inv_1

.save v(vdd) v(read)
.tran 10p 2065n 0 200p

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
meas tran read6 TRIG v(read) VAL=$&half RISE=7 TARG v(read) VAL=$&half FALL=7
meas tran read7 TRIG v(read) VAL=$&half RISE=8 TARG v(read) VAL=$&half FALL=8
meas tran read8 TRIG v(read) VAL=$&half RISE=9 TARG v(read) VAL=$&half FALL=9
let full_scale_ns = read0 * 1e9
let full_loose = full_scale_ns
let reference_drift_ps = (read8 - read3) * 1e12
let errors = vector(4)
let k = 0
while k < 4
  let j = k + 4
  let reference = read3 + (read8 - read3) * (k + 1) / 5
  let errors[k] = (reference - read{$&j}) * 1e12
  let e = errors[k]
  echo "hold_error_loose_$&k = $&e"
  let k = k + 1
end
let hold_fixed_loose_ps = mean(errors)
echo "hold_fixed_loose_ps = $&hold_fixed_loose_ps"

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
meas tran read6 TRIG v(read) VAL=$&half RISE=7 TARG v(read) VAL=$&half FALL=7
meas tran read7 TRIG v(read) VAL=$&half RISE=8 TARG v(read) VAL=$&half FALL=8
meas tran read8 TRIG v(read) VAL=$&half RISE=9 TARG v(read) VAL=$&half FALL=9
let full_scale_ns = read0 * 1e9
let full_tight = full_scale_ns
let reference_drift_ps = (read8 - read3) * 1e12
let errors = vector(4)
let k = 0
while k < 4
  let j = k + 4
  let reference = read3 + (read8 - read3) * (k + 1) / 5
  let errors[k] = (reference - read{$&j}) * 1e12
  let e = errors[k]
  echo "hold_error_tight_$&k = $&e"
  let k = k + 1
end
let hold_fixed_tight_ps = mean(errors)
echo "hold_fixed_tight_ps = $&hold_fixed_tight_ps"

* the first run's vectors stay in its own plot, tran1
let hold_solver_ps = vecmax(abs(tran1.errors - errors))
let full_scale_solver_ps = (tran1.full_loose - full_tight) * 1e3
echo "hold_solver_ps = $&hold_solver_ps"
echo "full_scale_solver_ps = $&full_scale_solver_ps"
.endc

.end
