* CONTROLS, ENABLED FROM THE START
VDIG vdd_dig 0 {vdd_dig}
VON on 0 {vdd_dig}
XBB en_bias on vdd_dig 0 sg13g2_buf_1
XBA en_amp on vdd_dig 0 sg13g2_buf_1
XBC clamp_n on vdd_dig 0 sg13g2_buf_1

* TRIM CODE
* The deck sets trim_code, a signed integer of -63 to 63. A positive code drives trim6 high, which raises
* outp - outn, and its magnitude drives trim0 to trim5 in binary.
VT0 trim0 0 {vdd_dig * (floor(abs(trim_code)) - 2 * floor(abs(trim_code) / 2))}
VT1 trim1 0 {vdd_dig * (floor(abs(trim_code) / 2) - 2 * floor(abs(trim_code) / 4))}
VT2 trim2 0 {vdd_dig * (floor(abs(trim_code) / 4) - 2 * floor(abs(trim_code) / 8))}
VT3 trim3 0 {vdd_dig * (floor(abs(trim_code) / 8) - 2 * floor(abs(trim_code) / 16))}
VT4 trim4 0 {vdd_dig * (floor(abs(trim_code) / 16) - 2 * floor(abs(trim_code) / 32))}
VT5 trim5 0 {vdd_dig * (floor(abs(trim_code) / 32) - 2 * floor(abs(trim_code) / 64))}
VT6 trim6 0 {trim_code > 0 ? vdd_dig : 0}

* LINE AND COIL
VLINE line_in 0 1.2
XCOIL line_in line_out coilp coiln didt_coil
RLOAD line_out 0 1k

* MACRO AND LOAD
XDUT vdd 0 coilp coiln outp outn en_bias en_amp clamp_n trim0 trim1 trim2 trim3 trim4 trim5 trim6 didt_core
CLP outp 0 300f
CLN outn 0 300f
