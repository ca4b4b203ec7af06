di/dt monitor sensitivity on ramps of +-20 mA/ns, trimmed
.include $ROOT/benches/coil.spice
.include $ROOT/circuit/didt_core.spice
.include $ROOT/benches/trimmed_macro.spice

* TRIM CODE
* No default is given, because each row sets trim_code at full scale in both signs.

* SUPPLIES
VDD vdd 0 {vdd}

* LINE CURRENT
* The slope changes over 0.2 ns at each corner of the ramp, to keep the edges finite.
ILOAD line_out 0 PWL(0 0.1 20n 0.1 20.2n 0.102 28n 0.258 28.2n 0.260 40n 0.260 40.2n 0.258 48n 0.102 48.2n 0.100 60n 0.100)

.options method=gear reltol=1e-4
.control
save v(outp) v(outn)
tran 10p 60n 0 20p
let vd = v(outp) - v(outn)
meas tran vd_up avg vd from=25n to=28n
meas tran vd_down avg vd from=45n to=48n
let sens = (vd_up - vd_down) * 1000 / 40
echo "mv_per_ma_ns = $&sens"
.endc
.end
