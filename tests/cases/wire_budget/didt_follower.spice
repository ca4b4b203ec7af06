* didt_follower, extracted by Magic
.subckt didt_follower vdd vss inp inn outp outn nbias en
Cw0 inp vss 3e-15
Cw1 inn vss 3e-15
Cw2 outp vss 1.2e-14
Cw3 outn vss 1.2e-14
Cw4 nbias vss 2.4e-14
.ends didt_follower
