* SUPPLIES
VDD vdd 0 {vdd}

* CONTROLS
VON on 0 {vdd}
XBB en_bias on vdd 0 sg13g2_buf_1
XBA en_amp on vdd 0 sg13g2_buf_1
XBC clamp_n on vdd 0 sg13g2_buf_1

* LINE AND COIL
VLINE line_in 0 1.2
XCOIL line_in line_out coilp coiln didt_coil
RLOAD line_out 0 1k
ILOAD line_out 0 DC 0.1 AC 1

* LEAVES, EACH LOADED BY THE NEXT
XBIAS vdd 0 en_bias nbias vcm didt_bias
XS1 vdd 0 coilp coiln s1p s1n nbias vcm en_amp didt_stage1
XS2 vdd 0 s1p s1n s2p s2n nbias en_amp didt_stage2
XF vdd 0 s2p s2n outp outn nbias en_amp didt_follower
XC vdd 0 outp outn clamp_n en_amp didt_clamp
XT vdd 0 nbias en_amp trim0 trim1 trim2 trim3 trim4 trim5 trim6 s1p s1n didt_trim
CLP outp 0 300f
CLN outn 0 300f
