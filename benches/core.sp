didt_core gain from the coil pins to the outputs
.include $ROOT/benches/coil.spice
.include $ROOT/benches/leaves.spice
.include $ROOT/circuit/didt_core.spice
.include $ROOT/benches/enabled_macro.spice

* SUPPLIES
VDD vdd 0 {vdd}

* LINE CURRENT
ILOAD line_out 0 DC 0.1 AC 1

* The in-phase part of the ratio keeps its sign, so a crossed pair reads negative.
.control
save coilp coiln outp outn
ac dec 20 1meg 100meg
let ratio = (v(outp) - v(outn)) / (v(coilp) - v(coiln))
let in_phase = real(ratio)
meas ac gain_10m find in_phase at=10meg
let gain = gain_10m
echo "gain = $&gain"
.endc
.end
