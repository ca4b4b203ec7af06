di/dt monitor sensitivity on ramps of +-20 mA/ns
.include $ROOT/benches/coil.spice
.include $ROOT/circuit/didt_core.spice

* SUPPLIES
VDD vdd 0 {vdd}
VDIG vdd_dig 0 {vdd_dig}

* CONTROLS, ENABLED FROM THE START
VON on 0 {vdd_dig}
XBB en_bias on vdd_dig 0 sg13g2_buf_1
XBA en_amp on vdd_dig 0 sg13g2_buf_1
XBC clamp_n on vdd_dig 0 sg13g2_buf_1

* LINE AND COIL
* The slope changes over 0.2 ns at each corner of the ramp, to keep the edges finite.
VLINE line_in 0 1.2
XCOIL line_in line_out coilp coiln didt_coil
ILOAD line_out 0 PWL(0 0.1 20n 0.1 20.2n 0.102 28n 0.258 28.2n 0.260 40n 0.260 40.2n 0.258 48n 0.102 48.2n 0.100 60n 0.100)
RLOAD line_out 0 1k

* MACRO AND LOAD
XDUT vdd 0 coilp coiln outp outn en_bias en_amp clamp_n didt_core
CLP outp 0 300f
CLN outn 0 300f

.options method=gear reltol=1e-4
.control
save v(outp) v(outn)
tran 10p 60n 0 20p
let vd = v(outp) - v(outn)
meas tran vd_up avg vd from=25n to=28n
meas tran vd_down avg vd from=45n to=48n
if ( vd_up > -1e3 ) & ( vd_down > -1e3 )
  let sens = (vd_up - vd_down) * 1000 / 40
  echo "mv_per_ma_ns = $&sens"
else
  echo "sens bench: plateau measure failed"
end
.endc
.end
