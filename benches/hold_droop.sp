hold_droop: change of a stored time over a 10 us hold
.include $ROOT/benches/iref_source.spice
.include $ROOT/spice/accumulator_register.spice

* schedule
* The same 8 ns write is read 20 ns after it, then again after a 10 us hold.
.param window=300n gap=10n hold=10u
.param t_flush1=5n
.param t_write1={t_flush1+window+gap}
.param t_read1={t_write1+8n+20n}
.param t_flush2={t_read1+window+gap}
.param t_write2={t_flush2+window+gap}
.param t_read2={t_write2+8n+hold}
.param t_stop={t_read2+window+gap}

vsupply vdd 0 {vdd}
vpd pd 0 0

xiref vdd iref iref_source
xbias vdd 0 iref pd vddl vbn_ring vbp_ring vbn_mult vbp_mult vbn_accx vbp_accx vbn_accy vbp_accy bias_tree

* controls
vflush flush_src 0 pwl(0 0
+ {t_flush1} 0 {t_flush1+0.2n} {vdd} {t_flush1+window} {vdd} {t_flush1+window+0.2n} 0
+ {t_flush2} 0 {t_flush2+0.2n} {vdd} {t_flush2+window} {vdd} {t_flush2+window+0.2n} 0)
rflush flush_src flush 500

vtrig trig_src 0 pwl(0 0
+ {t_read1} 0 {t_read1+0.2n} {vdd} {t_read1+window} {vdd} {t_read1+window+0.2n} 0
+ {t_read2} 0 {t_read2+0.2n} {vdd} {t_read2+window} {vdd} {t_read2+window+0.2n} 0)
rtrig trig_src trig 500

vwrite_en write_en_src 0 pwl(0 0
+ {t_write1-5n} 0 {t_write1-4.8n} {vdd} {t_write1+14n} {vdd} {t_write1+14.2n} 0
+ {t_write2-5n} 0 {t_write2-4.8n} {vdd} {t_write2+14n} {vdd} {t_write2+14.2n} 0)
rwrite_en write_en_src wr_a_en 500
vwrite write_src 0 pwl(0 0
+ {t_write1} 0 {t_write1+0.2n} {vdd} {t_write1+8n} {vdd} {t_write1+8.2n} 0
+ {t_write2} 0 {t_write2+0.2n} {vdd} {t_write2+8n} {vdd} {t_write2+8.2n} 0)
rwrite write_src wr_a 500

xdut wr_a wr_a_en 0 0 trig flush read full vdd vddl 0 vbn_accx vbp_accx accumulator_register

* loads: the other register's write gate and the sequencer input
xread_load read 0 0 vdd vdd read_n sky130_fd_sc_hd__inv_1
cread read 0 6f
xfull_load full 0 0 vdd vdd full_n sky130_fd_sc_hd__inv_1

* A 20 ns step limit keeps the quiet hold cheap. The slow cell ramps need the tighter
* reltol, without which the two reads differ by nanoseconds from step placement alone.
.save v(vdd) v(wr_a) v(read)
.option reltol=1e-5
.tran 10p {t_stop} 0 20n

.control
run
let half = v(vdd)[0] / 2
meas tran read1 TRIG v(read) VAL=$&half RISE=1 TARG v(read) VAL=$&half FALL=1
meas tran read2 TRIG v(read) VAL=$&half RISE=2 TARG v(read) VAL=$&half FALL=2
meas tran write1 TRIG v(wr_a) VAL=$&half RISE=1 TARG v(wr_a) VAL=$&half FALL=1
meas tran write2 TRIG v(wr_a) VAL=$&half RISE=2 TARG v(wr_a) VAL=$&half FALL=2

* A shorter read after the hold means the edge moved on while it was held.
let droop_ps = ((read1 - read2) - (write2 - write1)) * 1e12
echo "droop_ps = $&droop_ps"
.endc

.end
