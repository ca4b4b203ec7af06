di/dt monitor bandwidth and coil resonance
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

.control
ac dec 100 1meg 10g

* DI/DT RESPONSE
* Dividing by the frequency turns the response to line current into the response to di/dt.
let response = db(v(outp) - v(outn)) - db(frequency)
meas ac response_10m find response at=10meg
let relative = response - response_10m
meas ac f3db when relative=-3 cross=1
let bw = f3db / 1e6
echo "bw_mhz = $&bw"
wrdata response.txt relative

* COIL RESONANCE
* The coil voltage over frequency is flat below resonance, so its peak is the last turn of its slope.
let coil = db(v(coilp) - v(coiln)) - db(frequency)
let slope = deriv(coil)
meas ac fres when slope=0 fall=last
let res = fres / 1e9
echo "coil_res_ghz = $&res"
.endc
.end
