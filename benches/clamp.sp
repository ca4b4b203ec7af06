Clamp short between the outputs, inside the enabled macro
.include $ROOT/benches/coil.spice
.include $ROOT/benches/leaves.spice
.include $ROOT/circuit/didt_core.spice

* SUPPLIES
VDD vdd 0 {vdd}
VDIG vdd_dig 0 {vdd_dig}

* CONTROLS
VON on 0 {vdd_dig}
VCLAMP clamp_in 0 0
XBB en_bias on vdd_dig 0 sg13g2_buf_1
XBA en_amp on vdd_dig 0 sg13g2_buf_1
XBC clamp_n clamp_in vdd_dig 0 sg13g2_buf_1

* LINE AND COIL
VLINE line_in 0 1.2
XCOIL line_in line_out coilp coiln didt_coil
RLOAD line_out 0 1k

* MACRO AND LOAD
XDUT vdd 0 coilp coiln outp outn en_bias en_amp clamp_n 0 0 0 0 0 0 0 didt_core
CLP outp 0 300f
CLN outn 0 300f

* DIFFERENTIAL TEST SOURCE
RTP outp drive_p 10k
VTEST drive_p drive_n DC 0 AC 1
RTN drive_n outn 10k

.control
save outp outn drive_p vdd_dig clamp_n
op
let level = v(vdd_dig)
let held = v(clamp_n)
set level = "$&level"
set held = "$&held"

* CLAMPED
ac lin 1 1meg 1meg
let current = (v(drive_p) - v(outp)) / 10k
let clamped = real((v(outp) - v(outn)) / current)
set clamped = "$&clamped"

* OPEN
* The same macro with clamp_n high gives the followers' own differential
* resistance, which is taken out of the clamped figure.
alter vclamp dc = $level
op
let released = v(clamp_n)
set released = "$&released"
ac lin 1 1meg 1meg
let current = (v(drive_p) - v(outp)) / 10k
let open = real((v(outp) - v(outn)) / current)

echo "clamp_n at $held V clamped, $released V open"
echo "outputs $clamped ohm clamped, $&open ohm open"
let short = 1 / (1 / $clamped - 1 / open)
echo "short_ohm = $&short"
.endc
.end
