Leaf chain for the model: operating point, stage responses, input admittance and noise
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

* KLU gives wrong noise, so the sparse solver is used for the whole deck.
.options sparse
.control
op
let offset_s1 = v(s1p) - v(s1n)
let offset_s2 = v(s2p) - v(s2n)
let offset_out = v(outp) - v(outn)
print offset_s1 offset_s2 offset_out
* DEVICE PROBES

ac dec 20 1meg 10g
let vin = v(coilp) - v(coiln)
let v1 = v(s1p) - v(s1n)
let v2 = v(s2p) - v(s2n)
let vout = v(outp) - v(outn)
let iline = l.xcoil.l1#branch
let icoil = l.xcoil.l2#branch
wrdata chain_ac.txt vin v1 v2 vout iline icoil

noise v(outp,outn) ILOAD dec 20 100k 10g
setplot noise1
wrdata chain_noise.txt onoise_spectrum inoise_spectrum
.endc
.end
