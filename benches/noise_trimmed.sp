di/dt monitor output noise from 1 to 300 MHz, trimmed
.include $ROOT/benches/coil.spice
.include $ROOT/circuit/didt_core.spice
.include $ROOT/benches/trimmed_macro.spice

* TRIM CODE
* No default is given, because each row sets trim_code at full scale in both signs.

* SUPPLIES
VDD vdd 0 {vdd}

* LINE CURRENT
ILOAD line_out 0 DC 0.1 AC 1

* KLU gives wrong noise, so the sparse solver is used here.
.options sparse
.control
noise v(outp,outn) ILOAD dec 50 1meg 300meg
setplot noise2
let vn = onoise_total * 1000
echo "vn_mv_rms = $&vn"

* SPECTRUM FOR THE DATASHEET
setplot noise1
set wr_singlescale
set wr_vecnames
wrdata noise_spectrum.txt onoise_spectrum
.endc
.end
