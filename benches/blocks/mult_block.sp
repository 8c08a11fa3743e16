Multiplicand register block bench

.param multiplicand_ns=8 code=4 lap_gap_ns=1 hold_ns=0
.param t_write={112n}
.param t_t1={114n}
.param t_lap={t_t1 + multiplicand_ns*1n + 3n + hold_ns*1n}
.param t_stop={t_lap + code*35n}

.include $ROOT/spice/multiplicand_register.spice
.include $ROOT/benches/iref_source.spice

Vdd vdd 0 {vdd}
Vcode code 0 {code}
Vhold hold 0 {hold_ns}

* bias
Vpd pd_src 0 0
Rpd pd_src pd 500
xiref vdd iref iref_source
xbias vdd 0 iref pd vddl vbn_ring vbp_ring vbn_mult vbp_mult vbn_accx vbp_accx vbn_accy vbp_accy bias_tree

* time step pacing
* The transient runs with a 2 ns maximum step so that a long hold is cheap. These sources
* put a breakpoint every 100 ps while the line is active: during the writes, and from just
* before the laps to the end.
Vpace_write pace_write 0 PULSE(0 1 0 100p 100p 100p 400p {floor((t_t1 + multiplicand_ns*1n + 3n)/400p) + 1})
Rpace_write pace_write 0 1meg
Vpace_lap pace_lap 0 PULSE(0 1 {t_lap - 1n} 100p 100p 100p 400p)
Rpace_lap pace_lap 0 1meg

* controls
* The first t1 pulse is longer than the line, so out rises one full scale after it.
Vt1 t1_src 0 PWL(0 0 40n 0 40.2n {vdd} 72n {vdd} 72.2n 0 {t_t1} 0 {t_t1+0.2n} {vdd}
+ {t_t1+multiplicand_ns*1n} {vdd} {t_t1+multiplicand_ns*1n+0.2n} 0)
Rt1 t1_src t1 500
Vwrite write_src 0 PWL(0 0 38n 0 38.2n {vdd} 74n {vdd} 74.2n 0 {t_write} 0 {t_write+0.2n} {vdd}
+ {t_t1+multiplicand_ns*1n+2n} {vdd} {t_t1+multiplicand_ns*1n+2.2n} 0)
Rwrite write_src write_open 500
Vflush flush_src 0 PWL(0 0 1n 0 1.2n {vdd} 36n {vdd} 36.2n 0 75n 0 75.2n {vdd} 110n {vdd} 110.2n 0)
Rflush flush_src flush 500
Vlap lap_src 0 PWL(0 0 {t_lap} 0 {t_lap+0.2n} {vdd})
Rlap lap_src lap 500

* lap requests, counted on the rising edges of out
Xcnt0 out q0_n lap 0 0 vdd vdd q0 sky130_fd_sc_hd__dfrtp_1
Xcnt0n q0 0 0 vdd vdd q0_n sky130_fd_sc_hd__inv_1
Xcnt1 q0_n q1_n lap 0 0 vdd vdd q1 sky130_fd_sc_hd__dfrtp_1
Xcnt1n q1 0 0 vdd vdd q1_n sky130_fd_sc_hd__inv_1
Xcnt2 q1_n q2_n lap 0 0 vdd vdd q2 sky130_fd_sc_hd__dfrtp_1
Xcnt2n q2 0 0 vdd vdd q2_n sky130_fd_sc_hd__inv_1
Rgap out_n out_late 1k
Cgap out_late 0 {lap_gap_ns*1.44p}
Breq req_src 0 V={vdd}*u(v(lap)-{vdd/2})*u(v(out_late)-{vdd/2})
+ *u({code}-0.5-u(v(q0)-{vdd/2})-2*u(v(q1)-{vdd/2})-4*u(v(q2)-{vdd/2}))
Rreq req_src lap_req 500
Creq lap_req 0 0.2p

* out load: accumulator enable gate and the inverter to the sequencer
Xacc out vdd 0 0 0 0 vdd vdd acc_en sky130_fd_sc_hd__a22o_1
Xseq out 0 0 vdd vdd out_n sky130_fd_sc_hd__inv_1

Xdut t1 write_open lap lap_req flush out vdd vddl 0 vbn_mult vbp_mult multiplicand_register

.tran 10p {t_stop} 0 2n
.save v(t1) v(out) v(code) v(hold) v(vdd) v(lap_req) v(xdut.e_logic) v(xdut.en) v(xdut.en_b) v(xdut.d) v(xdut.far) v(xdut.trig) v(lap)

.control
run
let half = v(vdd)[0] / 2
let hold_s = v(hold)[0] * 1e-9

* full scale, from the long first write into the empty line
meas tran full_scale_s TRIG v(t1) VAL=$&half RISE=1 TARG v(out) VAL=$&half RISE=1 TD=39n
let full_scale_ns = full_scale_s * 1e9
echo "full_scale_ns = $&full_scale_ns"

let k = v(code)[0]
meas tran t1_s TRIG v(t1) VAL=$&half RISE=2 TARG v(t1) VAL=$&half FALL=2
let t_lap = 114e-9 + t1_s + 2e-9 + hold_s
let worst = 0
if k >= 1
  meas tran rise_s WHEN v(out)=$&half RISE=1 TD=$&t_lap
  meas tran fall_s WHEN v(out)=$&half FALL=1 TD=$&t_lap
  let copy1_ns = (fall_s - rise_s) * 1e9
  if abs(copy1_ns * 1e-9 - t1_s) > abs(worst)
    let worst = copy1_ns * 1e-9 - t1_s
  end
  echo "copy1_ns = $&copy1_ns"
end
if k >= 2
  meas tran rise_s WHEN v(out)=$&half RISE=2 TD=$&t_lap
  meas tran fall_s WHEN v(out)=$&half FALL=2 TD=$&t_lap
  let copy2_ns = (fall_s - rise_s) * 1e9
  if abs(copy2_ns * 1e-9 - t1_s) > abs(worst)
    let worst = copy2_ns * 1e-9 - t1_s
  end
  echo "copy2_ns = $&copy2_ns"
end
if k >= 3
  meas tran rise_s WHEN v(out)=$&half RISE=3 TD=$&t_lap
  meas tran fall_s WHEN v(out)=$&half FALL=3 TD=$&t_lap
  let copy3_ns = (fall_s - rise_s) * 1e9
  if abs(copy3_ns * 1e-9 - t1_s) > abs(worst)
    let worst = copy3_ns * 1e-9 - t1_s
  end
  echo "copy3_ns = $&copy3_ns"
end
if k >= 4
  meas tran rise_s WHEN v(out)=$&half RISE=4 TD=$&t_lap
  meas tran fall_s WHEN v(out)=$&half FALL=4 TD=$&t_lap
  let copy4_ns = (fall_s - rise_s) * 1e9
  if abs(copy4_ns * 1e-9 - t1_s) > abs(worst)
    let worst = copy4_ns * 1e-9 - t1_s
  end
  echo "copy4_ns = $&copy4_ns"
end
let lap_error_ps = worst * 1e12
let t1_ns = t1_s * 1e9
echo "t1_ns = $&t1_ns"
echo "lap_error_ps = $&lap_error_ps"
.endc

.end
