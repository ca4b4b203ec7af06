* CONTROLS, ENABLED FROM THE START
VDIG vdd_dig 0 {vdd_dig}
VON on 0 {vdd_dig}
XBB en_bias on vdd_dig 0 sg13g2_buf_1
XBA en_amp on vdd_dig 0 sg13g2_buf_1
XBC clamp_n on vdd_dig 0 sg13g2_buf_1

* LINE AND COIL
VLINE line_in 0 1.2
XCOIL line_in line_out coilp coiln didt_coil
RLOAD line_out 0 1k

* MACRO AND LOAD
XDUT vdd 0 coilp coiln outp outn en_bias en_amp clamp_n 0 0 0 0 0 0 0 didt_core
CLP outp 0 300f
CLN outn 0 300f
