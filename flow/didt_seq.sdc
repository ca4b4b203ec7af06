# CLOCK
create_clock -name clk -period 10.0 [get_ports clk]
set_clock_uncertainty 0.1 [get_clocks clk]

# DERATES
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# DRIVERS AND LOADS
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.02 [all_outputs]

# OUTPUTS
set_output_delay -clock clk -max 2.0 [all_outputs]
set_output_delay -clock clk -min 0.0 [all_outputs]

# ASYNCHRONOUS CONTROLS
# pd and rst_n come from outside the clock domain and reach the set and reset pins and the enable input of the AND
# clock gate. Their release is taken by the synchroniser, which also absorbs the gate's short first pulse, so they get
# a bound on delay and no removal or hold check. The input delay of zero is there because OpenSTA counts the gate's
# enable check as unconstrained without a clocked arrival. The max delay still sets the bound.
set_input_delay 0.0 -clock clk [get_ports {pd rst_n}]
set_max_delay 5.0 -ignore_clock_latency -from [get_ports {pd rst_n}]
set_false_path -hold -from [get_ports {pd rst_n}]
