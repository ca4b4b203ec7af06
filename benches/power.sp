di/dt monitor active power
.include $ROOT/benches/coil.spice
.include $ROOT/circuit/didt_core.spice

* SUPPLIES
VDD vdd 0 {vdd}
VDIG vdd_dig 0 {vdd_dig}

* CONTROLS, ENABLED
VON on 0 {vdd_dig}
XBB en_bias on vdd_dig 0 sg13g2_buf_1
XBA en_amp on vdd_dig 0 sg13g2_buf_1
XBC clamp_n on vdd_dig 0 sg13g2_buf_1

* LINE AND COIL, NO SIGNAL
VLINE line_in 0 1.2
XCOIL line_in line_out coilp coiln didt_coil
ILOAD line_out 0 0.1
RLOAD line_out 0 1k

* MACRO AND LOAD
XDUT vdd 0 coilp coiln outp outn en_bias en_amp clamp_n didt_core
CLP outp 0 300f
CLN outn 0 300f

.options method=gear reltol=1e-4
.control
save i(VDD) v(vdd)
tran 1n 400n
meas tran idd avg i(VDD) from=200n to=400n
meas tran supply avg v(vdd) from=200n to=400n
let power = -idd * supply * 1000
echo "active_mw = $&power"
.endc
.end
