* didt_stage2, extracted by Magic
.subckt didt_stage2 vdd vss inp inn outp outn nbias en
Cw0 inp vss 4f
Cw1 inn vss 4e-15
Cw2 outp vss 8.5e-15
Cw3 outn outp 8.5e-15
Cw4 nbias vss 1e-14
.ends didt_stage2
