.include $ROOT/circuit/didt_bias.spice
.include $ROOT/circuit/didt_stage1.spice
.include $ROOT/circuit/didt_stage2.spice
.include $ROOT/circuit/didt_follower.spice
.include $ROOT/circuit/didt_clamp.spice
.include $ROOT/circuit/didt_trim.spice
.include $ROOT/circuit/didt_window.spice
