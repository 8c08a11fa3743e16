acc_block: full scale and write error of one accumulator register
.include $ROOT/benches/iref_source.spice
.include $ROOT/spice/accumulator_register.spice

* schedule
* Every flush and read window is longer than the slowest full scale.
.param window=300n gap=10n
.param t_flush1=5n
.param t_read1={t_flush1+window+gap}
.param t_flush2={t_read1+window+gap}
.param t_write2={t_flush2+window+gap}
.param t_read2={t_write2+20n}
.param t_flush3={t_read2+window+gap}
.param t_write3={t_flush3+window+gap}
.param t_read3={t_write3+25n}
.param t_flush4={t_read3+window+gap}
.param t_write4={t_flush4+window+gap}
.param t_read4={t_write4+30n}
.param t_stop={t_read4+window+gap}

vsupply vdd 0 {vdd}
vpd pd 0 0

xiref vdd iref iref_source
xbias vdd 0 iref pd vddl vbn_ring vbp_ring vbn_mult vbp_mult vbn_accx vbp_accx vbn_accy vbp_accy bias_tree

* controls
vflush flush_src 0 pwl(0 0
+ {t_flush1} 0 {t_flush1+0.2n} {vdd} {t_flush1+window} {vdd} {t_flush1+window+0.2n} 0
+ {t_flush2} 0 {t_flush2+0.2n} {vdd} {t_flush2+window} {vdd} {t_flush2+window+0.2n} 0
+ {t_flush3} 0 {t_flush3+0.2n} {vdd} {t_flush3+window} {vdd} {t_flush3+window+0.2n} 0
+ {t_flush4} 0 {t_flush4+0.2n} {vdd} {t_flush4+window} {vdd} {t_flush4+window+0.2n} 0)
rflush flush_src flush 500

vtrig trig_src 0 pwl(0 0
+ {t_read1} 0 {t_read1+0.2n} {vdd} {t_read1+window} {vdd} {t_read1+window+0.2n} 0
+ {t_read2} 0 {t_read2+0.2n} {vdd} {t_read2+window} {vdd} {t_read2+window+0.2n} 0
+ {t_read3} 0 {t_read3+0.2n} {vdd} {t_read3+window} {vdd} {t_read3+window+0.2n} 0
+ {t_read4} 0 {t_read4+0.2n} {vdd} {t_read4+window} {vdd} {t_read4+window+0.2n} 0)
rtrig trig_src trig 500

* writes of 2 ns, 8 ns, and 4 ns twice
vwrite_en write_en_src 0 pwl(0 0
+ {t_write2-5n} 0 {t_write2-4.8n} {vdd} {t_write2+8n} {vdd} {t_write2+8.2n} 0
+ {t_write3-5n} 0 {t_write3-4.8n} {vdd} {t_write3+14n} {vdd} {t_write3+14.2n} 0
+ {t_write4-5n} 0 {t_write4-4.8n} {vdd} {t_write4+22n} {vdd} {t_write4+22.2n} 0)
rwrite_en write_en_src wr_a_en 500
vwrite write_src 0 pwl(0 0
+ {t_write2} 0 {t_write2+0.2n} {vdd} {t_write2+2n} {vdd} {t_write2+2.2n} 0
+ {t_write3} 0 {t_write3+0.2n} {vdd} {t_write3+8n} {vdd} {t_write3+8.2n} 0
+ {t_write4} 0 {t_write4+0.2n} {vdd} {t_write4+4n} {vdd} {t_write4+4.2n} 0
+ {t_write4+12n} 0 {t_write4+12.2n} {vdd} {t_write4+16n} {vdd} {t_write4+16.2n} 0)
rwrite write_src wr_a 500

xdut wr_a wr_a_en 0 0 trig flush read full vdd vddl 0 vbn_accx vbp_accx accumulator_register

* loads: the other register's write gate and the sequencer input
xread_load read 0 0 vdd vdd read_n sky130_fd_sc_hd__inv_1
cread read 0 6f
xfull_load full 0 0 vdd vdd full_n sky130_fd_sc_hd__inv_1

.save v(vdd) v(wr_a) v(read) v(full) v(trig) v(flush)
* The slow cell ramps let the default reltol drift by nanoseconds, so it is tightened.
.option reltol=1e-5
.tran 10p {t_stop} 0 1n

.control
run
let half = v(vdd)[0] / 2
meas tran read1 TRIG v(read) VAL=$&half RISE=1 TARG v(read) VAL=$&half FALL=1
meas tran read2 TRIG v(read) VAL=$&half RISE=2 TARG v(read) VAL=$&half FALL=2
meas tran read3 TRIG v(read) VAL=$&half RISE=3 TARG v(read) VAL=$&half FALL=3
meas tran read4 TRIG v(read) VAL=$&half RISE=4 TARG v(read) VAL=$&half FALL=4
meas tran write1 TRIG v(wr_a) VAL=$&half RISE=1 TARG v(wr_a) VAL=$&half FALL=1
meas tran write2 TRIG v(wr_a) VAL=$&half RISE=2 TARG v(wr_a) VAL=$&half FALL=2
meas tran write3 TRIG v(wr_a) VAL=$&half RISE=3 TARG v(wr_a) VAL=$&half FALL=3
meas tran write4 TRIG v(wr_a) VAL=$&half RISE=4 TARG v(wr_a) VAL=$&half FALL=4

* stored time is the empty read less the read of the written line
let error_2ns_ps = (read1 - read2 - write1) * 1e12
let error_8ns_ps = (read1 - read3 - write2) * 1e12
let error_4x2_ps = (read1 - read4 - write3 - write4) * 1e12
let worst = error_2ns_ps
if abs(error_8ns_ps) > abs(worst)
  let worst = error_8ns_ps
end
if abs(error_4x2_ps) > abs(worst)
  let worst = error_4x2_ps
end
let full_scale_ns = read1 * 1e9
let cell_ns = full_scale_ns / 32
echo "full_scale_ns = $&full_scale_ns"
echo "cell_ns = $&cell_ns"
echo "error_2ns_ps = $&error_2ns_ps"
echo "error_8ns_ps = $&error_8ns_ps"
echo "error_4x2_ps = $&error_4x2_ps"
echo "write_error_ps = $&worst"
.endc

.end
