di/dt monitor supply rejection at 10 MHz
.include $ROOT/benches/coil.spice
.include $ROOT/circuit/didt_core.spice

* SUPPLIES
* The ripple is on the analog supply alone. The figure is the ripple over the differential output that it causes.
VDD vdd 0 DC {vdd} AC 1
VDIG vdd_dig 0 {vdd_dig}

* CONTROLS, ENABLED
VON on 0 {vdd_dig}
XBB en_bias on vdd_dig 0 sg13g2_buf_1
XBA en_amp on vdd_dig 0 sg13g2_buf_1
XBC clamp_n on vdd_dig 0 sg13g2_buf_1

* LINE AND COIL
VLINE line_in 0 1.2
XCOIL line_in line_out coilp coiln didt_coil
ILOAD line_out 0 0.1
RLOAD line_out 0 1k

* MACRO AND LOAD
XDUT vdd 0 coilp coiln outp outn en_bias en_amp clamp_n didt_core
CLP outp 0 300f
CLN outn 0 300f

.control
ac lin 1 10meg 10meg
let ripple = mag(v(outp) - v(outn))
let rejection = -20 * log10(ripple)
echo "db_10mhz = $&rejection"
.endc
.end
