Stage-2 gain and bandwidth, loaded by the followers
.include $ROOT/benches/coil.spice
.include $ROOT/benches/leaves.spice
.include $ROOT/circuit/didt_core.spice
.include $ROOT/benches/enabled_macro.spice

* SUPPLIES
VDD vdd 0 {vdd}

* LINE CURRENT
ILOAD line_out 0 DC 0.1 AC 1

.control
save xdut.s1p xdut.s1n xdut.s2p xdut.s2n
ac dec 50 1meg 20g
let gain_db = db(v(xdut.s2p) - v(xdut.s2n)) - db(v(xdut.s1p) - v(xdut.s1n))
meas ac gain_10m find gain_db at=10meg
let relative = gain_db - gain_10m
meas ac f3db when relative=-3 cross=1
let gain = 10^(gain_10m/20)
let bw = f3db / 1e6
echo "gain = $&gain"
echo "bw_mhz = $&bw"
.endc
.end
