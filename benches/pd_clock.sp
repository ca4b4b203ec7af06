di/dt monitor supply current in power-down with the clock running
.include $ROOT/benches/coil.spice
.include $ROOT/circuit/didt_core.spice
.include $ROOT/build/seq/didt_seq.spice

* SUPPLIES
* The sequencer's inputs are driven from their own bench supply, so VDIG carries the sequencer alone.
VDD vdd 0 {vdd}
VDIG vdd_dig 0 {vdd_dig}
VBENCH vbench 0 {vdd_dig}

* SEQUENCER INPUTS, 100 MHZ CLOCK RUNNING
* The clock starts at 700 ns, once the core has settled, because every clock edge costs many time steps. The mean is
* still taken over whole cycles after ten cycles of warm-up.
VCLK clock 0 PULSE(0 {vdd_dig} 700n 50p 50p 4.95n 10n)
XBK clk clock vbench 0 sg13g2_buf_4
XBP pd vbench vbench 0 sg13g2_buf_1
XBR rst_n vbench vbench 0 sg13g2_buf_1

* SEQUENCER
XSEQ clk rst_n pd en_bias en_amp clamp_n ready vdd_dig 0 didt_seq
XLR ready_load ready vbench 0 sg13g2_buf_1

* LINE AND COIL
VLINE line_in 0 1.2
XCOIL line_in line_out coilp coiln didt_coil
ILOAD line_out 0 0.1
RLOAD line_out 0 1k

* MACRO AND LOAD
XDUT vdd 0 coilp coiln outp outn en_bias en_amp clamp_n vbench vbench vbench vbench vbench vbench vbench didt_core
CLP outp 0 300f
CLN outn 0 300f

* The currents are taken from a transient, because a failed operating point silently turns into one.
.options method=gear reltol=1e-4
.control
save i(VDD) i(VDIG)
tran 1n 1u
meas tran idd avg i(VDD) from=800n to=1u
meas tran idd_dig avg i(VDIG) from=800n to=1u
let core = -idd * 1e6
let sequencer = -idd_dig * 1e6
let current = core + sequencer
echo "idd_core_ua = $&core"
echo "idd_seq_ua = $&sequencer"
echo "idd_ua = $&current"
.endc
.end
