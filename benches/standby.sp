standby: supply current of the macro with pd high
.include $ROOT/spice/sahmac.spice
.include $ROOT/benches/iref_source.spice
.include $ROOT/benches/host.spice

vdd vdd 0 {vdd}
vhost vhost 0 {vdd}
xiref vdd iref iref_source

* pins idle, pd high from the start
vclk clk_s 0 0
vrst rst_s 0 pwl(0 0 20n 0 20.2n {vdd})
vpd pd_s 0 {vdd}
vclear clear_s 0 0
vt1 t1_s 0 0
vt2 t2_s 0 0

xdut vdd 0 iref pd rst_n clk t1 t2 clear out busy code2 code1 code0 overflow sahmac
xhost vhost clk_s rst_s pd_s clear_s t1_s t2_s clk rst_n pd clear t1 t2 out busy code2 code1 code0
+ overflow host

.save i(vdd)
* Taken from a transient, since a failed operating point would leave latches undecided.
.tran 10n 3u 0 50n
.meas tran supply avg i(vdd) from=2u to=3u
* The sequencer runs through d_cosim and draws nothing, so this is the analog part only.
.meas tran analog_current_na param='-supply*1e9'
.end
