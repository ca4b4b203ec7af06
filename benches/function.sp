di/dt monitor woken by its sequencer, then read on ramps of +-20 mA/ns
.include $ROOT/benches/coil.spice
.include $ROOT/benches/seq_cosim.spice
.include $ROOT/circuit/didt_core.spice

* SUPPLIES
VDD vdd 0 {vdd}
VDIG vdd_dig 0 {vdd_dig}

* CLOCK, RESET AND POWER-DOWN
* pd falls at 100 ns, which is time zero of every figure below.
VCLK clk_src 0 PULSE(0 {vdd_dig} 2n 100p 100p 4.9n 10n)
RCLK clk_src clk 50
VRST rst_src 0 PWL(0 0 20n 0 20.1n {vdd_dig})
RRST rst_src rst_n 50
VPD pd_src 0 PWL(0 {vdd_dig} 100n {vdd_dig} 100.1n 0)
RPD pd_src pd 50

* SEQUENCER
XSEQ vdd_dig 0 clk rst_n pd seq_bias seq_amp seq_clamp_n ready didt_seq_cosim
XBB en_bias seq_bias vdd_dig 0 sg13g2_buf_1
XBA en_amp seq_amp vdd_dig 0 sg13g2_buf_1
XBC clamp_n seq_clamp_n vdd_dig 0 sg13g2_buf_1

* LINE AND COIL
* Ramps of +20 and -20 mA/ns start 2 us after enable, each slope change spread over 0.2 ns.
VLINE line_in 0 1.2
XCOIL line_in line_out coilp coiln didt_coil
ILOAD line_out 0 PWL(0 0.1 2120n 0.1 2120.2n 0.102 2128n 0.258 2128.2n 0.260 2140n 0.260 2140.2n 0.258
+ 2148n 0.102 2148.2n 0.100 2160n 0.100)
RLOAD line_out 0 1k

* MACRO AND LOAD
XDUT vdd 0 coilp coiln outp outn en_bias en_amp clamp_n 0 0 0 0 0 0 0 didt_core
CLP outp 0 300f
CLN outn 0 300f

.options method=gear reltol=1e-4
.control
save v(outp) v(outn) v(ready) v(pd) v(vdd_dig) v(en_bias) v(en_amp) v(clamp_n)
tran 100p 2160n 0 1n
let vd = v(outp) - v(outn)
meas tran vdig find v(vdd_dig) at=10n
let half = vdig / 2

* READY
meas tran t_pd when v(pd)=$&half fall=1
meas tran t_ready when v(ready)=$&half rise=1
let ready_time = (t_ready - t_pd) * 1e9
echo "ready_ns = $&ready_time"

* WAKE-UP SETTLING
* The final level is read 2 us after enable. With the ramps at 5 us (macro with the trim DAC, signoff sim of
* this bench at ss_cold and ff_hot, nominal and two mismatch samples each), no output moved by 1 nV from
* 1.1 us to 5.1 us.
meas tran vd_wake find vd at=1100n
meas tran vd_final avg vd from=2000n to=2100n
let settle = abs(vd_wake - vd_final) * 1000
echo "settle_mv = $&settle"

* FINAL OFFSET
* Kept signed, unlike the settling, so that mismatch samples show their spread about zero.
let offset = vd_final * 1000
echo "final_offset_mv = $&offset"

* SENSITIVITY
meas tran vd_up avg vd from=2125n to=2128n
meas tran vd_down avg vd from=2145n to=2148n
let sens = (vd_up - vd_down) * 1000 / 40
echo "sens_mv_per_ma_ns = $&sens"

* WAVES FOR THE DATASHEET
set wr_singlescale
set wr_vecnames
wrdata wake.txt v(pd) v(en_bias) v(en_amp) v(clamp_n) v(ready) v(outp) v(outn)
.endc
.end
