acc_hold: droop of a parked sum and a write after a long park, one accumulator ramp register
.include $ROOT/spice/accumulator_ramp_register.spice
.include $ROOT/benches/accumulator_bias.spice

* Four cycles, each a flush, a 50 ns write and a read:
*   1. the read 30 ns after the write
*   2. the line parked (every dump cut) for 10000 ns, re-armed, and read 30 ns later
*   3. a second write of 20 ns 30 ns after the first, then the read
*   4. the line parked as in 2, re-armed, and written 30 ns later as in 3
* droop_ps compares 2 with 1 and long_hold_ps compares 4 with 3, as stored times.

vsupply vdd 0 {vdd}
vl vddl 0 {vdd}

* bias, the host's reference into kit devices
Xbias vdd vddl vbn vcn vbp accumulator_bias

* controls
vflush flush_src 0 pwl(0 0
+ 5n 0 5.2n {vdd} 25n {vdd} 25.2n 0
+ 270n 0 270.2n {vdd} 290n {vdd} 290.2n 0
+ 10545n 0 10545.2n {vdd} 10565n {vdd} 10565.2n 0
+ 10830n 0 10830.2n {vdd} 10850n {vdd} 10850.2n 0)
rflush flush_src flush 500
vtrig trig_src 0 pwl(0 0
+ 115n 0 115.2n {vdd} 265n {vdd} 265.2n 0
+ 10390n 0 10390.2n {vdd} 10540n {vdd} 10540.2n 0
+ 10675n 0 10675.2n {vdd} 10825n {vdd} 10825.2n 0
+ 20970n 0 20970.2n {vdd} 21120n {vdd} 21120.2n 0)
rtrig trig_src trig 500
vwrite_en write_en_src 0 pwl(0 0
+ 28n 0 28.2n {vdd} 82n {vdd} 82.2n 0
+ 293n 0 293.2n {vdd} 347n {vdd} 347.2n 0
+ 10568n 0 10568.2n {vdd} 10622n {vdd} 10622.2n 0
+ 10648n 0 10648.2n {vdd} 10672n {vdd} 10672.2n 0
+ 10853n 0 10853.2n {vdd} 10907n {vdd} 10907.2n 0
+ 20943n 0 20943.2n {vdd} 20967n {vdd} 20967.2n 0)
rwrite_en write_en_src wr_a_en 500
vwrite write_src 0 pwl(0 0
+ 30n 0 30.2n {vdd} 80n {vdd} 80.2n 0
+ 295n 0 295.2n {vdd} 345n {vdd} 345.2n 0
+ 10570n 0 10570.2n {vdd} 10620n {vdd} 10620.2n 0
+ 10650n 0 10650.2n {vdd} 10670n {vdd} 10670.2n 0
+ 10855n 0 10855.2n {vdd} 10905n {vdd} 10905.2n 0
+ 20945n 0 20945.2n {vdd} 20965n {vdd} 20965.2n 0)
rwrite write_src wr_a 500
vpark park_src 0 pwl(0 0
+ 350n 0 350.2n {vdd} 10350n {vdd} 10350.2n 0
+ 10910n 0 10910.2n {vdd} 20910n {vdd} 20910.2n 0)
rpark park_src park 500
varm arm 0 {vdd}

xdut wr_a wr_a_en 0 0 trig flush arm park read full vdd vddl 0 vbn vcn accumulator_ramp_register

* loads: the other register's write gate and the sequencer input
xread_load read 0 0 vdd vdd read_n sky130_fd_sc_hd__inv_1
cread read 0 6f
xfull_load full 0 0 vdd vdd full_n sky130_fd_sc_hd__inv_1

.save v(vdd) v(read)
* The parked stretches are quiet, so the step is left to the truncation error there.
.tran 10p 21130n 0 2n

.control
run
let half = v(vdd)[0] / 2
meas tran read1 TRIG v(read) VAL=$&half RISE=1 TARG v(read) VAL=$&half FALL=1
meas tran read2 TRIG v(read) VAL=$&half RISE=2 TARG v(read) VAL=$&half FALL=2
meas tran read3 TRIG v(read) VAL=$&half RISE=3 TARG v(read) VAL=$&half FALL=3
meas tran read4 TRIG v(read) VAL=$&half RISE=4 TARG v(read) VAL=$&half FALL=4
let droop_ps = (read1 - read2) * 1e12
let long_hold_ps = (read3 - read4) * 1e12
echo "droop_ps = $&droop_ps"
echo "long_hold_ps = $&long_hold_ps"
.endc

.end
