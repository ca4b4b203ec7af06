Leaf chain for the model: trim unit current at full code
.include $ROOT/benches/coil.spice
.include $ROOT/model/leaf_chain.spice

* TRIM AT CODE +63
VT0 trim0 0 {vdd}
VT1 trim1 0 {vdd}
VT2 trim2 0 {vdd}
VT3 trim3 0 {vdd}
VT4 trim4 0 {vdd}
VT5 trim5 0 {vdd}
VT6 trim6 0 {vdd}

.control
op
* DEVICE PROBES
.endc
.end
