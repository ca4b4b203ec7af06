* didt_clamp, extracted by Magic
.subckt didt_clamp vdd vss outp outn clamp_n en_amp
Cw0 outp vss 2e-15
Cw1 outn vss 2e-15
.ends didt_clamp
