di/dt monitor excursion window trip on a slow di/dt sweep, after the offset trim
.include $ROOT/benches/coil.spice
.include $ROOT/circuit/didt_core.spice
.include $ROOT/benches/trimmed_macro.spice

* SUPPLIES
VDD vdd 0 {vdd}

* CODES AND SWEEP
* The control part sets the trim code that its search finds, the window code and the sweep.
.param trim_code=0 thr_code=8 sweep_sign=1 sweep_start=0 sweep_rate=0

* FLAGS CLEARED FOR THE FIRST 20 NS OF EVERY RUN
VCLR flag_clr 0 PWL(0 {vdd_dig} 20n {vdd_dig} 20.1n 0)

* LINE CURRENT
* From 40 ns on, the di/dt steps to sweep_start and then rises at sweep_rate, in mA/ns and mA/ns per ns, with
* the sign of sweep_sign. The sweep adds nothing at time zero, so the search's operating points see the DC
* current alone.
ILOAD line_out 0 DC 0.1
BSWEEP line_out 0 I = {sweep_sign * 1e-3} * (time > 40e-9 ? (time - 40e-9) * 1e9 *
+ ({sweep_start} + 0.5 * {sweep_rate} * (time - 40e-9) * 1e9) : 0)

.options method=gear reltol=1e-4
.control
* TRIM SEARCH

* SWEEPS, RISING FOR FLAG_HI AND FALLING FOR FLAG_LO
* Each prints when its flag rose. A flag that rises before 40 ns was set with no di/dt at all.
alterparam trim_code = $chosen
alterparam thr_code = $window_code
alterparam sweep_start = $sweep_start
alterparam sweep_rate = $sweep_rate
foreach sign 1 -1
  alterparam sweep_sign = $sign
  reset
  tran 0.1n $sweep_stop 0 0.5n
  meas tran supply find v(vdd) at=10n
  let half = supply / 2
  if $sign > 0
    meas tran t_set when v(flag_hi)=$&half rise=1
  else
    meas tran t_set when v(flag_lo)=$&half rise=1
  end
  echo "window_sweep sign = $sign plot = $curplot t_set = $&t_set"
  let trip = $sweep_start + $sweep_rate * (t_set - 40e-9) * 1e9
  if t_set < 40e-9
    let trip = 0
  end

* DELAY AT A STEP TO 10% ABOVE THE TRIP FOUND
  let level = 1.1 * trip
  set level = "$&level"
  alterparam sweep_start = $level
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
  echo "window_step sign = $sign plot = $curplot level = $level t_set = $&t_step"
  alterparam sweep_start = $sweep_start
  alterparam sweep_rate = $sweep_rate
end
.endc
.end
