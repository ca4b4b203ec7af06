Offset trim DAC full scale into the stage-1 loads, biased from the reference
.include $ROOT/benches/leaves.spice

* SUPPLIES
VDD vdd 0 {vdd}
VDIG vdd_dig 0 {vdd_dig}

* CONTROLS
VON on 0 {vdd_dig}
XBB en_bias on vdd 0 sg13g2_buf_1
XBA en_amp on vdd 0 sg13g2_buf_1

* TRIM CODE
* Bits 0 to 5 follow VMAG and the sign bit follows VSIGN, each through its own buffer on vdd_dig.
VMAG magnitude 0 {vdd_dig}
VSIGN sign 0 {vdd_dig}
XB0 trim0 magnitude vdd_dig 0 sg13g2_buf_1
XB1 trim1 magnitude vdd_dig 0 sg13g2_buf_1
XB2 trim2 magnitude vdd_dig 0 sg13g2_buf_1
XB3 trim3 magnitude vdd_dig 0 sg13g2_buf_1
XB4 trim4 magnitude vdd_dig 0 sg13g2_buf_1
XB5 trim5 magnitude vdd_dig 0 sg13g2_buf_1
XB6 trim6 sign vdd_dig 0 sg13g2_buf_1

* REFERENCE AND DAC
XBIAS vdd 0 en_bias nbias vcm didt_bias
XDUT vdd 0 nbias en_amp trim0 trim1 trim2 trim3 trim4 trim5 trim6 outp outn didt_trim

* STAGE-1 LOADS
VLP vdd load_p 0
VLN vdd load_n 0
XRLP load_p outp 0 rppd w=2u l=8.6u
XRLN load_n outn 0 rppd w=2u l=8.6u

.control
save vlp#branch vln#branch nbias outp outn

* CODE +63
op
let positive = (vln#branch - vlp#branch) * 1e6
set positive = "$&positive"

* CODE -63
alter vsign dc = 0
op
let negative = (vlp#branch - vln#branch) * 1e6
set negative = "$&negative"

* CODE 0
alter vmag dc = 0
op
let zero = (vlp#branch - vln#branch) * 1e6

echo "plus_63_ua = $positive"
echo "minus_63_ua = $negative"
echo "zero_ua = $&zero"
let full_scale = $positive
if $negative < $positive
  let full_scale = $negative
end
echo "full_scale_ua = $&full_scale"
.endc
.end
