.subckt didt_seq_cosim vdd_dig vss clk rst_n pd en_bias en_amp clamp_n ready

* INPUT BRIDGES
* Inputs are compared with half of vdd_dig, so the threshold follows the
* digital supply at every corner.
emid mid vss vdd_dig vss 0.5
ain [%vd(clk mid) %vd(rst_n mid) %vd(pd mid)] [clk_d rst_n_d pd_d] seq_in
.model seq_in adc_bridge in_low=0 in_high=0 rise_delay=1e-12 fall_delay=1e-12

* SEQUENCER
aseq [clk_d rst_n_d pd_d] [en_bias_d en_amp_d clamp_n_d ready_d] seq_logic
.model seq_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/didt_seq.vvp"] delay=1e-12

* OUTPUT BRIDGES
* The bridge drives 0 to 1 V, scaled to the vdd_dig node, so the levels
* follow that node and not a fixed number.
aout [en_bias_d en_amp_d clamp_n_d ready_d] [en_bias_u en_amp_u clamp_n_u ready_u] seq_out
.model seq_out dac_bridge out_low=0 out_high=1 out_undef=0.5 t_rise=50e-12 t_fall=50e-12
ben_bias en_bias vss v=v(vdd_dig, vss)*v(en_bias_u)
ben_amp en_amp vss v=v(vdd_dig, vss)*v(en_amp_u)
bclamp_n clamp_n vss v=v(vdd_dig, vss)*v(clamp_n_u)
bready ready vss v=v(vdd_dig, vss)*v(ready_u)

.ends didt_seq_cosim
