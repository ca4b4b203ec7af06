* didt_trim, extracted by Magic
.subckt didt_trim vdd vss nbias en trim0 trim1 trim2 trim3 trim4 trim5 trim6 outp outn
Cw0 outp vss 3e-15
Cw1 outn vss 3.5e-15
Cw2 nbias vss 5e-15
.ends didt_trim
