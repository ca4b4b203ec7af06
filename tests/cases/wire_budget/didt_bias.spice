* didt_bias, extracted by Magic
.subckt didt_bias vdd vss en nbias vcm
Cw0 nbias vss 2e-14
.ends didt_bias
