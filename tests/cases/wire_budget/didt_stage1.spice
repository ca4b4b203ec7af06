* didt_stage1, extracted by Magic
.subckt didt_stage1 vdd vss inp inn outp outn nbias vcm en
X0 outn inp src_p vss sg13_lv_nmos w=6u l=0.3u
Cw0 inp vss 1.46e-14
Cw1 inn vss 1.55e-14
Cw2 outp vss 1.0e-14
Cw3 outn vss 1.1e-14
Cw4 nbias vss 3.1e-14
Cw5 vcm vss 1.8e-14
.ends didt_stage1
