# Sequencer hold slack below the flow's repair margin

With HOLD_SLACK_MARGIN = 0.1 the flow repaired hold to 0.1 ns after clock-tree synthesis, but detailed routing took some of it back, and the seq_flow bench read a final worst hold slack of 0.095 ns at the fast library. The row (at least 0 ns) was met, but the design ended under the margin that the flow itself was asked to keep.

The margin is now 0.15 ns (`flow/config.mk`). `signoff sim signoff/didt.toml seq_flow` then read a hold slack of 0.142 ns and a setup slack of 3.75 ns with no route violation. The final slack still lands 8 ps under the repair margin, so the margin is kept 50 ps above the 0.1 ns that we want to see after routing.

The margin was later lowered to 0.05 ns, because each hold delay cell leaks in power-down and the worst hold slack is positive before repair (note on the power-down current with the clock running). With the AND clock gate and unbuffered ports, `signoff sim signoff/didt.toml seq_flow` reads a hold slack of 0.094 ns with one hold delay cell, so the final slack now lands above the margin.
