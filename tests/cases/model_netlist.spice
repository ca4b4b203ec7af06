* A short chain of leaves in the form of an extraction: fingers either way round, dummies, coupling
* capacitors and a continued line
.subckt didt_bias vdd vss en nbias vcm
X0 nbias nbias vss vss sg13_lv_nmos ad=0.95p pd=5.38u as=0.95p ps=5.38u w=5u l=1u pre_layout=0
X1 sx nbias vss vss sg13_lv_nmos ad=0.34p pd=2.68u as=0.34p ps=2.68u w=1u l=1u pre_layout=0
X2 vss vss vss vss sg13_lv_nmos w=5u l=1u pre_layout=0
X3 ns vss vss rppd l=10.6u w=1u b=0
.ends didt_bias
.subckt didt_stage1 vdd vss inp inn outp outn nbias vcm en
X0 outn inp src_p vss sg13_lv_nmos w=6u l=0.3u pre_layout=0
X1 src_p inp outn vss sg13_lv_nmos w=6u l=0.3u pre_layout=0
X2 outp inn src_n vss sg13_lv_nmos w=6u l=0.3u pre_layout=0
X3 src_n inn outp vss sg13_lv_nmos
+ w=6u l=0.3u pre_layout=0
X4 vss vss vss vss sg13_lv_nmos w=6u l=0.3u pre_layout=0
X5 src_p src_n vss rppd l=2.22u w=2u b=0
X6 vdd outp vss rppd l=8.6u w=2u b=0
X7 outn vdd vss rppd l=8.6u w=2u b=0
X8 vss vss vss rppd l=8.6u w=2u b=0
X9 tail_p nbias vss vss sg13_lv_nmos w=5u l=1u pre_layout=0
X10 vss nbias tail_n vss sg13_lv_nmos w=5u l=1u pre_layout=0
X11 src_p en tail_p vss sg13_lv_nmos w=5u l=0.13u pre_layout=0
X12 tail_n en src_n vss sg13_lv_nmos w=5u l=0.13u pre_layout=0
X13 inp rb_p vss rppd l=46u w=0.5u b=0
Cw0 inp outn 1.2f
.ends didt_stage1
.subckt didt_stage2 vdd vss inp inn outp outn nbias en
X0 outn inp src_p vss sg13_lv_nmos w=5u l=0.3u pre_layout=0
X1 outp inn src_n vss sg13_lv_nmos w=5u l=0.3u pre_layout=0
X2 src_n src_p vss rppd l=5.16u w=1u b=0
X3 vdd outp vss rppd l=7.98u w=1u b=0
X4 vdd outn vss rppd l=7.98u w=1u b=0
X5 tail_p nbias vss vss sg13_lv_nmos w=5u l=1u pre_layout=0
X6 tail_n nbias vss vss sg13_lv_nmos w=5u l=1u pre_layout=0
X7 src_p en tail_p vss sg13_lv_nmos w=5u l=0.13u pre_layout=0
X8 src_n en tail_n vss sg13_lv_nmos w=5u l=0.13u pre_layout=0
.ends didt_stage2
.subckt didt_follower vdd vss inp inn outp outn nbias en
X0 drain_p inp outp vss sg13_lv_nmos w=5u l=0.3u pre_layout=0
X1 outn inn drain_n vss sg13_lv_nmos w=5u l=0.3u pre_layout=0
X2 outp nbias vss vss sg13_lv_nmos w=5u l=1u pre_layout=0
X3 vss nbias outn vss sg13_lv_nmos w=5u l=1u pre_layout=0
X4 drain_p en_b vdd vdd sg13_lv_pmos w=5u l=0.3u pre_layout=0
.ends didt_follower
