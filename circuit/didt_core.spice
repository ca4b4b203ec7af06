.subckt didt_core vdd vss coilp coiln outp outn en_bias en_amp clamp_n trim0 trim1 trim2 trim3 trim4 trim5 trim6

* CONTROL BUFFERS
XBB en_bias_i en_bias vdd vss sg13g2_buf_1
XBA en_amp_i en_amp vdd vss sg13g2_buf_1
XBC clamp_n_i clamp_n vdd vss sg13g2_buf_1

* REFERENCE
XBIAS vdd vss en_bias_i nbias vcm didt_bias

* SIGNAL PATH
XS1 vdd vss coilp coiln s1p s1n nbias vcm en_amp_i didt_stage1
XS2 vdd vss s1p s1n s2p s2n nbias en_amp_i didt_stage2
XF vdd vss s2p s2n outp outn nbias en_amp_i didt_follower
XC vdd vss outp outn clamp_n_i en_amp_i didt_clamp

* OFFSET TRIM
XT vdd vss nbias en_amp_i trim0 trim1 trim2 trim3 trim4 trim5 trim6 s1p s1n didt_trim

.ends didt_core
