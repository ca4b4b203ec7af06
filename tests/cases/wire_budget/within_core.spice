* didt_core, extracted by Magic
.subckt didt_core vdd vss coilp coiln outp outn en_bias en_amp clamp_n
X0 outn coilp xs1_src_p vss sg13_lv_nmos w=6u l=0.3u
Cw0 coilp vss 1.56e-14
Cw1 coilp coiln 1e-15
Cw2 coiln vss 1.75e-14
Cw3 s1p vss 1.8e-14
Cw4 s1n vss 1.9e-14
Cw5 s2p s2n 5e-15
Cw6 s2p vss 1.6e-14
Cw7 s2n vss 9e-15
Cw8 outp vss 2.1e-14
Cw9 outn vss
+ 2.2e-14
Cw10 nbias vss 1.1e-13
Cw11 vcm vss 2.5e-14
.ends didt_core
