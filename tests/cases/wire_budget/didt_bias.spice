* didt_bias, extracted by Magic
.subckt didt_bias vdd vss en nbias vcm
Cw0 nbias vss 2e-14
Cw1 vcm vss 5e-15
.ends didt_bias
