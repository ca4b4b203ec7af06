Leaf chain for the model: differential levels at each stage output, one mismatch sample
.include $ROOT/benches/coil.spice
.include $ROOT/model/leaf_chain.spice

.control
op
let offset_s1 = v(s1p) - v(s1n)
let offset_s2 = v(s2p) - v(s2n)
let offset_out = v(outp) - v(outn)
print offset_s1 offset_s2 offset_out
* DEVICE PROBES
.endc
.end
