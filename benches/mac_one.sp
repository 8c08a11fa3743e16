mac_one: one MAC of multiplicand_ns by code, ring calibrated first
.include $ROOT/spice/sahmac.spice
.include $ROOT/benches/iref_source.spice
.include $ROOT/benches/host.spice

.param multiplicand_ns=8 code=4 wait_ns=5
.param calibrate=0 ring_first=1n ring_period=8n
.param t1_start=300n
* t2 rises wait_ns after t1 falls
.param t2_start={t1_start + (calibrate*10 + (1-calibrate)*(multiplicand_ns + wait_ns))*1n}
.param t2_width={calibrate*60n + (1-calibrate)*(ring_first + (code-0.5)*ring_period)}
.param t1_level={vdd*(1-calibrate)}

* supply and reference
vdd vdd 0 {vdd}
vhost vhost 0 {vdd}
xiref vdd iref iref_source

* host pins, 500 ohm and 200 ps edges
vclk clk_s 0 pulse(0 {vdd} 10n 200p 200p 9.8n 20n)
vrst rst_s 0 pwl(0 0 20n 0 20.2n {vdd})
vpd pd_s 0 0
vclear clear_s 0 0
vt1 t1_s 0 pwl(0 0 {t1_start-100p} 0 {t1_start+100p} {t1_level}
+ {t1_start+multiplicand_ns*1n-100p} {t1_level} {t1_start+multiplicand_ns*1n+100p} 0)
vt2 t2_s 0 pwl(0 0 {t2_start-100p} 0 {t2_start+100p} {vdd}
+ {t2_start+t2_width-100p} {vdd} {t2_start+t2_width+100p} 0)

xdut vdd 0 iref pd rst_n clk t1 t2 clear out busy code2 code1 code0 overflow sahmac
xhost vhost clk_s rst_s pd_s clear_s t1_s t2_s clk rst_n pd clear t1 t2 out busy code2 code1 code0
+ overflow host

* ends the run once out has been read, when the last flush starts
bwatch watch 0 v = time > {t1_start+50n} ? v(xdut.y_flush)/v(vdd) : 0

.control
save v(vdd) v(t1) v(t2) v(out) v(busy) v(code2) v(code1) v(code0) v(overflow) v(xdut.ring) v(watch)

* ring calibration, t2 alone
alterparam calibrate=1
reset
tran 100p 380n 0 1n
meas tran vdd_level find v(vdd) at=5n
let half = vdd_level/2
meas tran t2_rise when v(t2)=$&half rise=1
meas tran ring1 when v(xdut.ring)=$&half rise=1
meas tran ring3 when v(xdut.ring)=$&half rise=3
let first = ring1 - t2_rise
let period = (ring3 - ring1)/2
wrdata mac_one_ring.txt v(t2) v(xdut.ring) v(vdd)
alterparam ring_first = $&first
alterparam ring_period = $&period

* the op
alterparam calibrate=0
reset
stop when v(watch) gt 0.5
tran 100p 5u 0 1n
wrdata mac_one.txt v(t1) v(t2) v(out) v(busy) v(code2) v(code1) v(code0) v(vdd)
.endc
.end
