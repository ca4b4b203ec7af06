Excursion window trip at code 8, from a source of stage 2's output resistance, biased from the reference
.include $ROOT/benches/leaves.spice

* SUPPLIES
VDD vdd 0 {vdd}
VDIG vdd_dig 0 {vdd_dig}

* CONTROLS AND CODE 8
VON on 0 {vdd_dig}
VOFF off 0 0
XBB en_bias on vdd 0 sg13g2_buf_1
XBA en_amp on vdd 0 sg13g2_buf_1
XBW en_win on vdd 0 sg13g2_buf_1
XB0 thr0 off vdd_dig 0 sg13g2_buf_1
XB1 thr1 off vdd_dig 0 sg13g2_buf_1
XB2 thr2 off vdd_dig 0 sg13g2_buf_1
XB3 thr3 on vdd_dig 0 sg13g2_buf_1

* FLAGS CLEARED FOR THE FIRST 20 NS OF EVERY RUN
VCLR clear_in 0 PWL(0 {vdd_dig} 20n {vdd_dig} 20.1n 0)
XBC flag_clr clear_in vdd_dig 0 sg13g2_buf_1

* INPUT
* From 40 ns on, the difference rises at sweep_rate in V/s with the sign of sweep_sign, about the corner's
* stage-2 common mode, through resistors of stage 2's load.
.param sweep_sign=1 sweep_rate=0.25e6 step=0
VCM cm 0 {s2_cm}
BP drive_p 0 V = v(cm) + 0.5 * {sweep_sign} * (time > 40e-9 ? {step} + {sweep_rate} * (time - 40e-9) : 0)
BN drive_n 0 V = v(cm) - 0.5 * {sweep_sign} * (time > 40e-9 ? {step} + {sweep_rate} * (time - 40e-9) : 0)
XRP drive_p inp 0 rppd w=1u l=7.98u
XRN drive_n inn 0 rppd w=1u l=7.98u

* REFERENCE AND WINDOW
XBIAS vdd 0 en_bias nbias vcm didt_bias
XDUT vdd 0 inp inn nbias en_amp en_win flag_clr thr0 thr1 thr2 thr3 flag_hi flag_lo didt_window

.options method=gear reltol=1e-4
.control
save v(flag_hi) v(flag_lo) v(vdd) i(vdd)
let trips = vector(2)
let delays = vector(2)
let k = 0
foreach sign 1 -1
  alterparam sweep_sign = $sign
  alterparam step = 0
  alterparam sweep_rate = 0.25e6
  reset
  tran 0.1n 880n 0 0.5n
  meas tran supply find v(vdd) at=10n
  let half = supply / 2
  if $sign > 0
    meas tran t_set when v(flag_hi)=$&half rise=1
  else
    meas tran t_set when v(flag_lo)=$&half rise=1
  end
  let trips[k] = 0.25e6 * (t_set - 40e-9)
  if t_set < 40e-9
    let trips[k] = 0
  end

* DELAY AT A STEP 10% OVER THE TRIP
  let over = 1.1 * trips[k]
  alterparam step = $&over
  alterparam sweep_rate = 0
  reset
  tran 0.1n 100n 0 0.1n
  meas tran supply find v(vdd) at=10n
  let half = supply / 2
  if $sign > 0
    meas tran t_step when v(flag_hi)=$&half rise=1
  else
    meas tran t_step when v(flag_lo)=$&half rise=1
  end
  let delays[k] = t_step - 40e-9
  let k = k + 1
end

* FIGURES
* The worse trip is the one with the least margin to the row's 78 to 136 mV.
let hi = trips[0] * 1000
let lo = trips[1] * 1000
let margin_hi = hi - 78
if 136 - hi < margin_hi
  let margin_hi = 136 - hi
end
let margin_lo = lo - 78
if 136 - lo < margin_lo
  let margin_lo = 136 - lo
end
let worse = hi
if margin_lo < margin_hi
  let worse = lo
end
let slowest = delays[0]
if delays[1] > slowest
  let slowest = delays[1]
end
let lowest = trips[0]
if trips[1] < lowest
  let lowest = trips[1]
end
let error = 100 * 0.25e6 * slowest / lowest
echo "trip_hi_mv = $&hi"
echo "trip_lo_mv = $&lo"
echo "trip_mv = $&worse"
echo "sweep_error_pct = $&error"
.endc
.end
