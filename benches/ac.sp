di/dt monitor bandwidth and coil resonance
.include $ROOT/benches/coil.spice
.include $ROOT/circuit/didt_core.spice
.include $ROOT/benches/enabled_macro.spice

* SUPPLIES
VDD vdd 0 {vdd}

* LINE CURRENT
ILOAD line_out 0 DC 0.1 AC 1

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
