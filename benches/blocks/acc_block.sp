acc_block: full scale and hold error of one accumulator ramp register
.include $ROOT/spice/accumulator_ramp_register.spice
.include $ROOT/benches/accumulator_bias.spice

* Each cycle is a flush, a write of 40 ns of enable and a read. After the empty read come
* two warm-up cycles, so the bias lines settle into the pattern of the cycles, a reference
* write that runs straight through, 24 writes held 10 ns at 20 to 30.35 ns
* after their start in steps of 0.45 ns (more than one cell delay at every corner), and a
* second reference. A hold's error is the reference read, interpolated in time between the
* two references, less its own read. reference_drift_ps is the change between the references.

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
+ 1835n 0 1835.2n {vdd} 1855n {vdd} 1855.2n 0
+ 2070n 0 2070.2n {vdd} 2090n {vdd} 2090.2n 0
+ 2305n 0 2305.2n {vdd} 2325n {vdd} 2325.2n 0
+ 2540n 0 2540.2n {vdd} 2560n {vdd} 2560.2n 0
+ 2775n 0 2775.2n {vdd} 2795n {vdd} 2795.2n 0
+ 3010n 0 3010.2n {vdd} 3030n {vdd} 3030.2n 0
+ 3245n 0 3245.2n {vdd} 3265n {vdd} 3265.2n 0
+ 3480n 0 3480.2n {vdd} 3500n {vdd} 3500.2n 0
+ 3715n 0 3715.2n {vdd} 3735n {vdd} 3735.2n 0
+ 3950n 0 3950.2n {vdd} 3970n {vdd} 3970.2n 0
+ 4185n 0 4185.2n {vdd} 4205n {vdd} 4205.2n 0
+ 4420n 0 4420.2n {vdd} 4440n {vdd} 4440.2n 0
+ 4655n 0 4655.2n {vdd} 4675n {vdd} 4675.2n 0
+ 4890n 0 4890.2n {vdd} 4910n {vdd} 4910.2n 0
+ 5125n 0 5125.2n {vdd} 5145n {vdd} 5145.2n 0
+ 5360n 0 5360.2n {vdd} 5380n {vdd} 5380.2n 0
+ 5595n 0 5595.2n {vdd} 5615n {vdd} 5615.2n 0
+ 5830n 0 5830.2n {vdd} 5850n {vdd} 5850.2n 0
+ 6065n 0 6065.2n {vdd} 6085n {vdd} 6085.2n 0
+ 6300n 0 6300.2n {vdd} 6320n {vdd} 6320.2n 0
+ 6535n 0 6535.2n {vdd} 6555n {vdd} 6555.2n 0)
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
+ 1915n 0 1915.2n {vdd} 2065n {vdd} 2065.2n 0
+ 2150n 0 2150.2n {vdd} 2300n {vdd} 2300.2n 0
+ 2385n 0 2385.2n {vdd} 2535n {vdd} 2535.2n 0
+ 2620n 0 2620.2n {vdd} 2770n {vdd} 2770.2n 0
+ 2855n 0 2855.2n {vdd} 3005n {vdd} 3005.2n 0
+ 3090n 0 3090.2n {vdd} 3240n {vdd} 3240.2n 0
+ 3325n 0 3325.2n {vdd} 3475n {vdd} 3475.2n 0
+ 3560n 0 3560.2n {vdd} 3710n {vdd} 3710.2n 0
+ 3795n 0 3795.2n {vdd} 3945n {vdd} 3945.2n 0
+ 4030n 0 4030.2n {vdd} 4180n {vdd} 4180.2n 0
+ 4265n 0 4265.2n {vdd} 4415n {vdd} 4415.2n 0
+ 4500n 0 4500.2n {vdd} 4650n {vdd} 4650.2n 0
+ 4735n 0 4735.2n {vdd} 4885n {vdd} 4885.2n 0
+ 4970n 0 4970.2n {vdd} 5120n {vdd} 5120.2n 0
+ 5205n 0 5205.2n {vdd} 5355n {vdd} 5355.2n 0
+ 5440n 0 5440.2n {vdd} 5590n {vdd} 5590.2n 0
+ 5675n 0 5675.2n {vdd} 5825n {vdd} 5825.2n 0
+ 5910n 0 5910.2n {vdd} 6060n {vdd} 6060.2n 0
+ 6145n 0 6145.2n {vdd} 6295n {vdd} 6295.2n 0
+ 6380n 0 6380.2n {vdd} 6530n {vdd} 6530.2n 0
+ 6605n 0 6605.2n {vdd} 6755n {vdd} 6755.2n 0)
rtrig trig_src trig 500
vwrite_en write_en_src 0 pwl(0 0
+ 243n 0 243.2n {vdd} 287n {vdd} 287.2n 0
+ 468n 0 468.2n {vdd} 512n {vdd} 512.2n 0
+ 693n 0 693.2n {vdd} 737n {vdd} 737.2n 0
+ 918n 0 918.2n {vdd} 972n {vdd} 972.2n 0
+ 1153n 0 1153.2n {vdd} 1207n {vdd} 1207.2n 0
+ 1388n 0 1388.2n {vdd} 1442n {vdd} 1442.2n 0
+ 1623n 0 1623.2n {vdd} 1677n {vdd} 1677.2n 0
+ 1858n 0 1858.2n {vdd} 1912n {vdd} 1912.2n 0
+ 2093n 0 2093.2n {vdd} 2147n {vdd} 2147.2n 0
+ 2328n 0 2328.2n {vdd} 2382n {vdd} 2382.2n 0
+ 2563n 0 2563.2n {vdd} 2617n {vdd} 2617.2n 0
+ 2798n 0 2798.2n {vdd} 2852n {vdd} 2852.2n 0
+ 3033n 0 3033.2n {vdd} 3087n {vdd} 3087.2n 0
+ 3268n 0 3268.2n {vdd} 3322n {vdd} 3322.2n 0
+ 3503n 0 3503.2n {vdd} 3557n {vdd} 3557.2n 0
+ 3738n 0 3738.2n {vdd} 3792n {vdd} 3792.2n 0
+ 3973n 0 3973.2n {vdd} 4027n {vdd} 4027.2n 0
+ 4208n 0 4208.2n {vdd} 4262n {vdd} 4262.2n 0
+ 4443n 0 4443.2n {vdd} 4497n {vdd} 4497.2n 0
+ 4678n 0 4678.2n {vdd} 4732n {vdd} 4732.2n 0
+ 4913n 0 4913.2n {vdd} 4967n {vdd} 4967.2n 0
+ 5148n 0 5148.2n {vdd} 5202n {vdd} 5202.2n 0
+ 5383n 0 5383.2n {vdd} 5437n {vdd} 5437.2n 0
+ 5618n 0 5618.2n {vdd} 5672n {vdd} 5672.2n 0
+ 5853n 0 5853.2n {vdd} 5907n {vdd} 5907.2n 0
+ 6088n 0 6088.2n {vdd} 6142n {vdd} 6142.2n 0
+ 6323n 0 6323.2n {vdd} 6377n {vdd} 6377.2n 0
+ 6558n 0 6558.2n {vdd} 6602n {vdd} 6602.2n 0)
rwrite_en write_en_src wr_a_en 500
vwrite write_src 0 pwl(0 0
+ 245n 0 245.2n {vdd} 285n {vdd} 285.2n 0
+ 470n 0 470.2n {vdd} 510n {vdd} 510.2n 0
+ 695n 0 695.2n {vdd} 735n {vdd} 735.2n 0
+ 920n 0 920.2n {vdd} 940n {vdd} 940.2n 0
+ 950n 0 950.2n {vdd} 970n {vdd} 970.2n 0
+ 1155n 0 1155.2n {vdd} 1175.45n {vdd} 1175.65n 0
+ 1185.45n 0 1185.65n {vdd} 1205n {vdd} 1205.2n 0
+ 1390n 0 1390.2n {vdd} 1410.9n {vdd} 1411.1n 0
+ 1420.9n 0 1421.1n {vdd} 1440n {vdd} 1440.2n 0
+ 1625n 0 1625.2n {vdd} 1646.35n {vdd} 1646.55n 0
+ 1656.35n 0 1656.55n {vdd} 1675n {vdd} 1675.2n 0
+ 1860n 0 1860.2n {vdd} 1881.8n {vdd} 1882n 0
+ 1891.8n 0 1892n {vdd} 1910n {vdd} 1910.2n 0
+ 2095n 0 2095.2n {vdd} 2117.25n {vdd} 2117.45n 0
+ 2127.25n 0 2127.45n {vdd} 2145n {vdd} 2145.2n 0
+ 2330n 0 2330.2n {vdd} 2352.7n {vdd} 2352.9n 0
+ 2362.7n 0 2362.9n {vdd} 2380n {vdd} 2380.2n 0
+ 2565n 0 2565.2n {vdd} 2588.15n {vdd} 2588.35n 0
+ 2598.15n 0 2598.35n {vdd} 2615n {vdd} 2615.2n 0
+ 2800n 0 2800.2n {vdd} 2823.6n {vdd} 2823.8n 0
+ 2833.6n 0 2833.8n {vdd} 2850n {vdd} 2850.2n 0
+ 3035n 0 3035.2n {vdd} 3059.05n {vdd} 3059.25n 0
+ 3069.05n 0 3069.25n {vdd} 3085n {vdd} 3085.2n 0
+ 3270n 0 3270.2n {vdd} 3294.5n {vdd} 3294.7n 0
+ 3304.5n 0 3304.7n {vdd} 3320n {vdd} 3320.2n 0
+ 3505n 0 3505.2n {vdd} 3529.95n {vdd} 3530.15n 0
+ 3539.95n 0 3540.15n {vdd} 3555n {vdd} 3555.2n 0
+ 3740n 0 3740.2n {vdd} 3765.4n {vdd} 3765.6n 0
+ 3775.4n 0 3775.6n {vdd} 3790n {vdd} 3790.2n 0
+ 3975n 0 3975.2n {vdd} 4000.85n {vdd} 4001.05n 0
+ 4010.85n 0 4011.05n {vdd} 4025n {vdd} 4025.2n 0
+ 4210n 0 4210.2n {vdd} 4236.3n {vdd} 4236.5n 0
+ 4246.3n 0 4246.5n {vdd} 4260n {vdd} 4260.2n 0
+ 4445n 0 4445.2n {vdd} 4471.75n {vdd} 4471.95n 0
+ 4481.75n 0 4481.95n {vdd} 4495n {vdd} 4495.2n 0
+ 4680n 0 4680.2n {vdd} 4707.2n {vdd} 4707.4n 0
+ 4717.2n 0 4717.4n {vdd} 4730n {vdd} 4730.2n 0
+ 4915n 0 4915.2n {vdd} 4942.65n {vdd} 4942.85n 0
+ 4952.65n 0 4952.85n {vdd} 4965n {vdd} 4965.2n 0
+ 5150n 0 5150.2n {vdd} 5178.1n {vdd} 5178.3n 0
+ 5188.1n 0 5188.3n {vdd} 5200n {vdd} 5200.2n 0
+ 5385n 0 5385.2n {vdd} 5413.55n {vdd} 5413.75n 0
+ 5423.55n 0 5423.75n {vdd} 5435n {vdd} 5435.2n 0
+ 5620n 0 5620.2n {vdd} 5649n {vdd} 5649.2n 0
+ 5659n 0 5659.2n {vdd} 5670n {vdd} 5670.2n 0
+ 5855n 0 5855.2n {vdd} 5884.45n {vdd} 5884.65n 0
+ 5894.45n 0 5894.65n {vdd} 5905n {vdd} 5905.2n 0
+ 6090n 0 6090.2n {vdd} 6119.9n {vdd} 6120.1n 0
+ 6129.9n 0 6130.1n {vdd} 6140n {vdd} 6140.2n 0
+ 6325n 0 6325.2n {vdd} 6355.35n {vdd} 6355.55n 0
+ 6365.35n 0 6365.55n {vdd} 6375n {vdd} 6375.2n 0
+ 6560n 0 6560.2n {vdd} 6600n {vdd} 6600.2n 0)
rwrite write_src wr_a 500
varm arm 0 {vdd}
vpark park 0 0

xdut wr_a wr_a_en 0 0 trig flush arm park read full vdd vddl 0 vbn vcn accumulator_ramp_register

* loads: the other register's write gate and the sequencer input
xread_load read 0 0 vdd vdd read_n sky130_fd_sc_hd__inv_1
cread read 0 6f
xfull_load full 0 0 vdd vdd full_n sky130_fd_sc_hd__inv_1

.save v(vdd) v(read)
.tran 10p 6765n 0 200p

.control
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
meas tran read9 TRIG v(read) VAL=$&half RISE=10 TARG v(read) VAL=$&half FALL=10
meas tran read10 TRIG v(read) VAL=$&half RISE=11 TARG v(read) VAL=$&half FALL=11
meas tran read11 TRIG v(read) VAL=$&half RISE=12 TARG v(read) VAL=$&half FALL=12
meas tran read12 TRIG v(read) VAL=$&half RISE=13 TARG v(read) VAL=$&half FALL=13
meas tran read13 TRIG v(read) VAL=$&half RISE=14 TARG v(read) VAL=$&half FALL=14
meas tran read14 TRIG v(read) VAL=$&half RISE=15 TARG v(read) VAL=$&half FALL=15
meas tran read15 TRIG v(read) VAL=$&half RISE=16 TARG v(read) VAL=$&half FALL=16
meas tran read16 TRIG v(read) VAL=$&half RISE=17 TARG v(read) VAL=$&half FALL=17
meas tran read17 TRIG v(read) VAL=$&half RISE=18 TARG v(read) VAL=$&half FALL=18
meas tran read18 TRIG v(read) VAL=$&half RISE=19 TARG v(read) VAL=$&half FALL=19
meas tran read19 TRIG v(read) VAL=$&half RISE=20 TARG v(read) VAL=$&half FALL=20
meas tran read20 TRIG v(read) VAL=$&half RISE=21 TARG v(read) VAL=$&half FALL=21
meas tran read21 TRIG v(read) VAL=$&half RISE=22 TARG v(read) VAL=$&half FALL=22
meas tran read22 TRIG v(read) VAL=$&half RISE=23 TARG v(read) VAL=$&half FALL=23
meas tran read23 TRIG v(read) VAL=$&half RISE=24 TARG v(read) VAL=$&half FALL=24
meas tran read24 TRIG v(read) VAL=$&half RISE=25 TARG v(read) VAL=$&half FALL=25
meas tran read25 TRIG v(read) VAL=$&half RISE=26 TARG v(read) VAL=$&half FALL=26
meas tran read26 TRIG v(read) VAL=$&half RISE=27 TARG v(read) VAL=$&half FALL=27
meas tran read27 TRIG v(read) VAL=$&half RISE=28 TARG v(read) VAL=$&half FALL=28
meas tran read28 TRIG v(read) VAL=$&half RISE=29 TARG v(read) VAL=$&half FALL=29
let full_scale_ns = read0 * 1e9
echo "full_scale_ns = $&full_scale_ns"
let reference_drift_ps = (read28 - read3) * 1e12
echo "reference_drift_ps = $&reference_drift_ps"
let errors = vector(24)
let k = 0
while k < 24
  let j = k + 4
  let reference = read3 + (read28 - read3) * (k + 1) / 25
  let errors[k] = (reference - read{$&j}) * 1e12
  let e = errors[k]
  echo "hold_error_$&k = $&e"
  let k = k + 1
end
let hold_spread_ps = vecmax(errors) - vecmin(errors)
let hold_fixed_ps = mean(errors)
echo "hold_spread_ps = $&hold_spread_ps"
echo "hold_fixed_ps = $&hold_fixed_ps"
.endc

.end
