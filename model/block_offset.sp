Leaf chain for the model: differential levels at each stage output, one mismatch sample
.include $ROOT/benches/coil.spice
.include $ROOT/model/leaf_chain.spice

* TRIM AT CODE 0
VT0 trim0 0 0
VT1 trim1 0 0
VT2 trim2 0 0
VT3 trim3 0 0
VT4 trim4 0 0
VT5 trim5 0 0
VT6 trim6 0 0

.control
op
let offset_s1 = v(s1p) - v(s1n)
let offset_s2 = v(s2p) - v(s2n)
let offset_out = v(outp) - v(outn)
print offset_s1 offset_s2 offset_out
* DEVICE PROBES
.endc
.end
