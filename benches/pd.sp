di/dt monitor supply current in power-down
.include $ROOT/benches/coil.spice
.include $ROOT/circuit/didt_core.spice

* SUPPLIES
VDD vdd 0 {vdd}
VDIG vdd_dig 0 {vdd_dig}

* CONTROLS, ALL LOW WITH THE CLOCK STOPPED
VOFF off 0 0
XBB en_bias off vdd_dig 0 sg13g2_buf_1
XBA en_amp off vdd_dig 0 sg13g2_buf_1
XBC clamp_n off vdd_dig 0 sg13g2_buf_1

* LINE AND COIL
VLINE line_in 0 1.2
XCOIL line_in line_out coilp coiln didt_coil
ILOAD line_out 0 0.1
RLOAD line_out 0 1k

* MACRO AND LOAD
XDUT vdd 0 coilp coiln outp outn en_bias en_amp clamp_n didt_core
CLP outp 0 300f
CLN outn 0 300f

* The current is taken from a transient, because a failed operating point silently turns into one.
.options method=gear reltol=1e-4
.control
save i(VDD)
tran 1n 1u
meas tran idd avg i(VDD) from=800n to=1u
let current = -idd * 1e6
echo "idd_ua = $&current"
.endc
.end
