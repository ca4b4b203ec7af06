di/dt monitor active power
.include $ROOT/benches/coil.spice
.include $ROOT/circuit/didt_core.spice
.include $ROOT/benches/enabled_macro.spice

* SUPPLIES
VDD vdd 0 {vdd}

* LINE CURRENT, NO SIGNAL
ILOAD line_out 0 0.1

.options method=gear reltol=1e-4
.control
save i(VDD) v(vdd) v(outp) v(outn)
tran 1n 400n
meas tran idd avg i(VDD) from=200n to=400n
meas tran supply avg v(vdd) from=200n to=400n
let power = -idd * supply * 1000
echo "active_mw = $&power"

* OUTPUT COMMON MODE
let common = (v(outp) + v(outn)) / 2
meas tran out_cm avg common from=200n to=400n
echo "out_cm_v = $&out_cm"
.endc
.end
