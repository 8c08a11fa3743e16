Multiplicand register block bench: full scale, laps of a held band and the hold error

* multiplicand_ns  band written at t1
* code             laps run back to back after the hold
* hold_ns          hold between the write and the first lap
* hold_pair        1 runs the same band again with no hold and prints hold_error_ps
.param multiplicand_ns=8 code=4 hold_ns=20 hold_pair=0 held=1
.param t_t1=33n
.param t_close={t_t1 + multiplicand_ns*1n + 1.5n}
.param t_lap={held > 0.5 ? t_close + hold_ns*1n : t_close - 1n}
.param t_stop={t_lap + code*28n + multiplicand_ns*1n + 3n}

.include $ROOT/spice/multiplicand_skewed.spice
.include $ROOT/spice/multiplicand_skewed_register.spice

Vdd vdd 0 {vdd}
Vcode code 0 {code}
Vheld held_level 0 {held}
Vpair pair_level 0 {hold_pair}

* bias stand-in, one for each line
* The host's 0.5 uA sets vbn in one starver unit. vcn sits one cascode unit above a poly
* resistor of about 420 kohm, which puts the drain of a unit starver under a unit cascode
* about 0.22 V up at every corner, 0.1 V above its saturation voltage. The line's cascodes are a
* quarter of the starvers' width, so its starver drains sit lower than that.
.subckt bias_standin vdd vbn vcn
Iref vdd vbn 0.5u
Xref vbn vbn 0 0 sky130_fd_pr__nfet_01v8 w=0.5 l=1 as=0.145 ad=0.145 ps=1.58 pd=1.58
Xmirror vbp vbn 0 0 sky130_fd_pr__nfet_01v8 w=0.5 l=1 as=0.145 ad=0.145 ps=1.58 pd=1.58
Xpdiode vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=1 as=0.435 ad=0.435 ps=3.58 pd=3.58
Xpcopy vcn vbp vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=1 as=0.435 ad=0.435 ps=3.58 pd=3.58
Xcdiode vcn vcn shift 0 sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 as=0.145 ad=0.145 ps=1.58 pd=1.58
Xshift shift 0 0 sky130_fd_pr__res_high_po_0p35 l=420
Xdec_n vbn 0 sky130_fd_pr__cap_mim_m3_1 w=50 l=50
Xdec_c vcn 0 sky130_fd_pr__cap_mim_m3_1 w=50 l=50
.ends bias_standin

* controls, as the sequencer drives them
* The line is flushed first. write_open opens before the flush ends, so the enable stays up, and
* closes 1.5 ns after t1 falls, about when the sequencer's accept flag would close it.
Vflush flush_src 0 PWL(0 {vdd} 30n {vdd} 30.2n 0)
Rflush flush_src flush 500
Vwrite write_src 0 PWL(0 0 29n 0 29.2n {vdd} {t_close} {vdd} {t_close+0.2n} 0)
Rwrite write_src write_open 500
Vt1 t1_src 0 PWL(0 0 {t_t1} 0 {t_t1+0.2n} {vdd} {t_t1+multiplicand_ns*1n} {vdd} {t_t1+multiplicand_ns*1n+0.2n} 0)
Rt1 t1_src t1 500
Vlap lap_src 0 PWL(0 0 {t_lap} 0 {t_lap+0.2n} {vdd})
Rlap lap_src lap 500
Vreq req_src 0 PWL(0 0 {t_lap} 0 {t_lap+0.2n} {vdd})
Rreq req_src lap_req 500

* lap counter on the falling edges of out, and the out load: the accumulator's enable gate and
* the inverter to the sequencer
.subckt lap_logic lap out laps_remain vdd
Xcount0 out_n q0_n lap 0 0 vdd vdd q0 sky130_fd_sc_hd__dfrtp_1
Xcount0_inv q0 0 0 vdd vdd q0_n sky130_fd_sc_hd__inv_1
Xcount1 q0_n q1_n lap 0 0 vdd vdd q1 sky130_fd_sc_hd__dfrtp_1
Xcount1_inv q1 0 0 vdd vdd q1_n sky130_fd_sc_hd__inv_1
Xcount2 q1_n q2_n lap 0 0 vdd vdd q2 sky130_fd_sc_hd__dfrtp_1
Xcount2_inv q2 0 0 vdd vdd q2_n sky130_fd_sc_hd__inv_1
Bremain remain_src 0 V={vdd}*u(v(lap)-{vdd/2})
+ *u({code}-0.5-u(v(q0)-{vdd/2})-2*u(v(q1)-{vdd/2})-4*u(v(q2)-{vdd/2}))
Rremain remain_src laps_remain 500
Cremain laps_remain 0 0.2p
Xacc out vdd 0 0 0 0 vdd vdd acc_en sky130_fd_sc_hd__a22o_1
Xseq out 0 0 vdd vdd out_n sky130_fd_sc_hd__inv_1
.ends lap_logic

* The skewed line and the plain line run side by side on the same controls, each with its own
* bias and lap counter, so one run gives both sets of figures.
Xbias_skewed vdd vbn_skewed vcn_skewed bias_standin
Xlaps_skewed lap out_skewed remain_skewed vdd lap_logic
Xskewed t1 write_open lap lap_req remain_skewed flush out_skewed vdd vdd 0 vbn_skewed vcn_skewed
+ multiplicand_skewed_register

Xbias_plain vdd vbn_plain vcn_plain bias_standin
Xlaps_plain lap out_plain remain_plain vdd lap_logic
Xplain t1 write_open lap lap_req remain_plain flush out_plain vdd vdd 0 vbn_plain vcn_plain
+ multiplicand_plain_register

* A 20 ps maximum step. Halving it together with reltol moved no copy of an 8 ns band by more
* than 3 ps at tt.
.tran 10p {t_stop} 0 20p
.save v(t1) v(out_skewed) v(out_plain) v(code) v(held_level) v(pair_level) v(vdd) v(xskewed.en) v(xplain.en) v(lap)

.control
run
let half = v(vdd)[0] / 2
let k = v(code)[0]
let is_held = v(held_level)[0]

* band at the pin
meas tran t1_rise WHEN v(t1)=$&half RISE=1
meas tran t1_fall WHEN v(t1)=$&half FALL=1
let t1_s = t1_fall - t1_rise
let t1_ns = t1_s * 1e9
echo "t1_ns = $&t1_ns"

* skewed line: full scale, the head's run from t1 to out less the hold
meas tran out_rise1 WHEN v(out_skewed)=$&half RISE=1 TD=31n
if is_held > 0.5
  meas tran en_stop WHEN v(xskewed.en)=$&half FALL=1 TD=31n
  meas tran en_resume WHEN v(xskewed.en)=$&half RISE=1 TD=$&en_stop
  let full_scale_ns = (out_rise1 - en_resume + en_stop - t1_rise) * 1e9
else
  let full_scale_ns = (out_rise1 - t1_rise) * 1e9
end
echo "full_scale_ns = $&full_scale_ns"

* skewed line: copies and their errors
let previous = t1_s
let pass_worst = 0
let copy_worst = 0
if k >= 1
  meas tran rise_s WHEN v(out_skewed)=$&half RISE=1 TD=31n
  meas tran fall_s WHEN v(out_skewed)=$&half FALL=1 TD=31n
  let copy = fall_s - rise_s
  let copy_ns = copy * 1e9
  echo "copy1_ns = $&copy_ns"
  if abs(copy - previous) > abs(pass_worst)
    let pass_worst = copy - previous
  end
  if abs(copy - t1_s) > abs(copy_worst)
    let copy_worst = copy - t1_s
  end
  let previous = copy
end
if k >= 2
  meas tran rise_s WHEN v(out_skewed)=$&half RISE=2 TD=31n
  meas tran fall_s WHEN v(out_skewed)=$&half FALL=2 TD=31n
  let copy = fall_s - rise_s
  let copy_ns = copy * 1e9
  echo "copy2_ns = $&copy_ns"
  if abs(copy - previous) > abs(pass_worst)
    let pass_worst = copy - previous
  end
  if abs(copy - t1_s) > abs(copy_worst)
    let copy_worst = copy - t1_s
  end
  let previous = copy
end
if k >= 3
  meas tran rise_s WHEN v(out_skewed)=$&half RISE=3 TD=31n
  meas tran fall_s WHEN v(out_skewed)=$&half FALL=3 TD=31n
  let copy = fall_s - rise_s
  let copy_ns = copy * 1e9
  echo "copy3_ns = $&copy_ns"
  if abs(copy - previous) > abs(pass_worst)
    let pass_worst = copy - previous
  end
  if abs(copy - t1_s) > abs(copy_worst)
    let copy_worst = copy - t1_s
  end
  let previous = copy
end
if k >= 4
  meas tran rise_s WHEN v(out_skewed)=$&half RISE=4 TD=31n
  meas tran fall_s WHEN v(out_skewed)=$&half FALL=4 TD=31n
  let copy = fall_s - rise_s
  let copy_ns = copy * 1e9
  echo "copy4_ns = $&copy_ns"
  if abs(copy - previous) > abs(pass_worst)
    let pass_worst = copy - previous
  end
  if abs(copy - t1_s) > abs(copy_worst)
    let copy_worst = copy - t1_s
  end
  let previous = copy
end
let copy1_skewed = 0
meas tran rise_s WHEN v(out_skewed)=$&half RISE=1 TD=31n
meas tran fall_s WHEN v(out_skewed)=$&half FALL=1 TD=31n
let copy1_skewed = fall_s - rise_s
let pass_error_ps = pass_worst * 1e12
let copy_error_ps = copy_worst * 1e12
echo "pass_error_ps = $&pass_error_ps"
echo "copy_error_ps = $&copy_error_ps"

* plain line: full scale, the head's run from t1 to out less the hold
meas tran out_rise1 WHEN v(out_plain)=$&half RISE=1 TD=31n
if is_held > 0.5
  meas tran en_stop WHEN v(xplain.en)=$&half FALL=1 TD=31n
  meas tran en_resume WHEN v(xplain.en)=$&half RISE=1 TD=$&en_stop
  let full_scale_ns = (out_rise1 - en_resume + en_stop - t1_rise) * 1e9
else
  let full_scale_ns = (out_rise1 - t1_rise) * 1e9
end
echo "plain_full_scale_ns = $&full_scale_ns"

* plain line: copies and their errors
let previous = t1_s
let pass_worst = 0
let copy_worst = 0
if k >= 1
  meas tran rise_s WHEN v(out_plain)=$&half RISE=1 TD=31n
  meas tran fall_s WHEN v(out_plain)=$&half FALL=1 TD=31n
  let copy = fall_s - rise_s
  let copy_ns = copy * 1e9
  echo "plain_copy1_ns = $&copy_ns"
  if abs(copy - previous) > abs(pass_worst)
    let pass_worst = copy - previous
  end
  if abs(copy - t1_s) > abs(copy_worst)
    let copy_worst = copy - t1_s
  end
  let previous = copy
end
if k >= 2
  meas tran rise_s WHEN v(out_plain)=$&half RISE=2 TD=31n
  meas tran fall_s WHEN v(out_plain)=$&half FALL=2 TD=31n
  let copy = fall_s - rise_s
  let copy_ns = copy * 1e9
  echo "plain_copy2_ns = $&copy_ns"
  if abs(copy - previous) > abs(pass_worst)
    let pass_worst = copy - previous
  end
  if abs(copy - t1_s) > abs(copy_worst)
    let copy_worst = copy - t1_s
  end
  let previous = copy
end
if k >= 3
  meas tran rise_s WHEN v(out_plain)=$&half RISE=3 TD=31n
  meas tran fall_s WHEN v(out_plain)=$&half FALL=3 TD=31n
  let copy = fall_s - rise_s
  let copy_ns = copy * 1e9
  echo "plain_copy3_ns = $&copy_ns"
  if abs(copy - previous) > abs(pass_worst)
    let pass_worst = copy - previous
  end
  if abs(copy - t1_s) > abs(copy_worst)
    let copy_worst = copy - t1_s
  end
  let previous = copy
end
if k >= 4
  meas tran rise_s WHEN v(out_plain)=$&half RISE=4 TD=31n
  meas tran fall_s WHEN v(out_plain)=$&half FALL=4 TD=31n
  let copy = fall_s - rise_s
  let copy_ns = copy * 1e9
  echo "plain_copy4_ns = $&copy_ns"
  if abs(copy - previous) > abs(pass_worst)
    let pass_worst = copy - previous
  end
  if abs(copy - t1_s) > abs(copy_worst)
    let copy_worst = copy - t1_s
  end
  let previous = copy
end
let copy1_plain = 0
meas tran rise_s WHEN v(out_plain)=$&half RISE=1 TD=31n
meas tran fall_s WHEN v(out_plain)=$&half FALL=1 TD=31n
let copy1_plain = fall_s - rise_s
let pass_error_ps = pass_worst * 1e12
let copy_error_ps = copy_worst * 1e12
echo "plain_pass_error_ps = $&pass_error_ps"
echo "plain_copy_error_ps = $&copy_error_ps"

* hold error: the first copy against the same band written with no hold
if v(pair_level)[0] > 0.5
  set held_skewed = $&copy1_skewed
  set held_plain = $&copy1_plain
  alterparam held=0
  reset
  run
  let half = v(vdd)[0] / 2
  meas tran rise_s WHEN v(out_skewed)=$&half RISE=1 TD=31n
  meas tran fall_s WHEN v(out_skewed)=$&half FALL=1 TD=31n
  let hold_error_ps = ($held_skewed - (fall_s - rise_s)) * 1e12
  echo "hold_error_ps = $&hold_error_ps"
  meas tran rise_s WHEN v(out_plain)=$&half RISE=1 TD=31n
  meas tran fall_s WHEN v(out_plain)=$&half FALL=1 TD=31n
  let hold_error_ps = ($held_plain - (fall_s - rise_s)) * 1e12
  echo "plain_hold_error_ps = $&hold_error_ps"
end
.endc

.end
