di/dt monitor supply rejection at 10 MHz
.include $ROOT/benches/coil.spice
.include $ROOT/circuit/didt_core.spice
.include $ROOT/benches/enabled_macro.spice

* SUPPLIES
* The ripple is on the analog supply alone. The figure is the ripple over the differential output that it causes.
VDD vdd 0 DC {vdd} AC 1

* LINE CURRENT
ILOAD line_out 0 0.1

.control
ac lin 1 10meg 10meg
let ripple = mag(v(outp) - v(outn))
let rejection = -20 * log10(ripple)
echo "db_10mhz = $&rejection"
.endc
.end
