di/dt monitor output noise from 1 to 300 MHz
.include $ROOT/benches/coil.spice
.include $ROOT/circuit/didt_core.spice

* SUPPLIES
VDD vdd 0 {vdd}
VDIG vdd_dig 0 {vdd_dig}

* CONTROLS, ENABLED
VON on 0 {vdd_dig}
XBB en_bias on vdd_dig 0 sg13g2_buf_1
XBA en_amp on vdd_dig 0 sg13g2_buf_1
XBC clamp_n on vdd_dig 0 sg13g2_buf_1

* LINE AND COIL
VLINE line_in 0 1.2
XCOIL line_in line_out coilp coiln didt_coil
ILOAD line_out 0 DC 0.1 AC 1
RLOAD line_out 0 1k

* MACRO AND LOAD
XDUT vdd 0 coilp coiln outp outn en_bias en_amp clamp_n didt_core
CLP outp 0 300f
CLN outn 0 300f

* KLU gives wrong noise, so the sparse solver is used here.
.options sparse
.control
noise v(outp,outn) ILOAD dec 50 1meg 300meg
setplot noise2
let vn = onoise_total * 1000
echo "vn_mv_rms = $&vn"
.endc
.end
