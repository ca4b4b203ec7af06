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
.subckt didt_trim vdd vss nbias en trim0 trim1 trim2 trim3 trim4 trim5 trim6 outp outn
X0 unit0 nbias vss vss sg13_lv_nmos w=0.5u l=5u pre_layout=0
X1 unit1 nbias vss vss sg13_lv_nmos w=0.5u l=5u pre_layout=0
X2 unit1 nbias vss vss sg13_lv_nmos w=0.5u l=5u pre_layout=0
X3 unit2 nbias vss vss sg13_lv_nmos w=0.5u l=5u pre_layout=0
X4 vss nbias unit2 vss sg13_lv_nmos w=0.5u l=5u pre_layout=0
X5 unit2 nbias vss vss sg13_lv_nmos w=0.5u l=5u pre_layout=0
X6 unit2 nbias vss vss sg13_lv_nmos w=0.5u l=5u pre_layout=0
X7 unit3 nbias vss vss sg13_lv_nmos w=0.5u l=5u pre_layout=0
X8 unit3 nbias vss vss sg13_lv_nmos w=0.5u l=5u pre_layout=0
X9 vss nbias unit3 vss sg13_lv_nmos w=0.5u l=5u pre_layout=0
X10 unit3 nbias vss vss sg13_lv_nmos w=0.5u l=5u pre_layout=0
X11 unit3 nbias vss vss sg13_lv_nmos w=0.5u l=5u pre_layout=0
X12 unit3 nbias vss vss sg13_lv_nmos w=0.5u l=5u pre_layout=0
X13 unit3 nbias vss vss sg13_lv_nmos w=0.5u l=5u pre_layout=0
X14 vss nbias unit3 vss sg13_lv_nmos w=0.5u l=5u pre_layout=0
X15 unit4 nbias vss vss sg13_lv_nmos w=0.5u l=5u pre_layout=0
X16 unit4 nbias vss vss sg13_lv_nmos w=0.5u l=5u pre_layout=0
X17 unit4 nbias vss vss sg13_lv_nmos w=0.5u l=5u pre_layout=0
X18 unit4 nbias vss vss sg13_lv_nmos w=0.5u l=5u pre_layout=0
X19 vss nbias unit4 vss sg13_lv_nmos w=0.5u l=5u pre_layout=0
X20 unit4 nbias vss vss sg13_lv_nmos w=0.5u l=5u pre_layout=0
X21 unit4 nbias vss vss sg13_lv_nmos w=0.5u l=5u pre_layout=0
X22 unit4 nbias vss vss sg13_lv_nmos w=0.5u l=5u pre_layout=0
X23 unit4 nbias vss vss sg13_lv_nmos w=0.5u l=5u pre_layout=0
X24 vss nbias unit4 vss sg13_lv_nmos w=0.5u l=5u pre_layout=0
X25 unit4 nbias vss vss sg13_lv_nmos w=0.5u l=5u pre_layout=0
X26 unit4 nbias vss vss sg13_lv_nmos w=0.5u l=5u pre_layout=0
X27 unit4 nbias vss vss sg13_lv_nmos w=0.5u l=5u pre_layout=0
X28 unit4 nbias vss vss sg13_lv_nmos w=0.5u l=5u pre_layout=0
X29 vss nbias unit4 vss sg13_lv_nmos w=0.5u l=5u pre_layout=0
X30 unit4 nbias vss vss sg13_lv_nmos w=0.5u l=5u pre_layout=0
X31 unit5 nbias vss vss sg13_lv_nmos w=0.5u l=5u pre_layout=0
X32 unit5 nbias vss vss sg13_lv_nmos w=0.5u l=5u pre_layout=0
X33 unit5 nbias vss vss sg13_lv_nmos w=0.5u l=5u pre_layout=0
X34 vss nbias unit5 vss sg13_lv_nmos w=0.5u l=5u pre_layout=0
X35 unit5 nbias vss vss sg13_lv_nmos w=0.5u l=5u pre_layout=0
X36 unit5 nbias vss vss sg13_lv_nmos w=0.5u l=5u pre_layout=0
X37 unit5 nbias vss vss sg13_lv_nmos w=0.5u l=5u pre_layout=0
X38 unit5 nbias vss vss sg13_lv_nmos w=0.5u l=5u pre_layout=0
X39 vss nbias unit5 vss sg13_lv_nmos w=0.5u l=5u pre_layout=0
X40 unit5 nbias vss vss sg13_lv_nmos w=0.5u l=5u pre_layout=0
X41 unit5 nbias vss vss sg13_lv_nmos w=0.5u l=5u pre_layout=0
X42 unit5 nbias vss vss sg13_lv_nmos w=0.5u l=5u pre_layout=0
X43 unit5 nbias vss vss sg13_lv_nmos w=0.5u l=5u pre_layout=0
X44 vss nbias unit5 vss sg13_lv_nmos w=0.5u l=5u pre_layout=0
X45 unit5 nbias vss vss sg13_lv_nmos w=0.5u l=5u pre_layout=0
X46 unit5 nbias vss vss sg13_lv_nmos w=0.5u l=5u pre_layout=0
X47 unit5 nbias vss vss sg13_lv_nmos w=0.5u l=5u pre_layout=0
X48 unit5 nbias vss vss sg13_lv_nmos w=0.5u l=5u pre_layout=0
X49 vss nbias unit5 vss sg13_lv_nmos w=0.5u l=5u pre_layout=0
X50 unit5 nbias vss vss sg13_lv_nmos w=0.5u l=5u pre_layout=0
X51 unit5 nbias vss vss sg13_lv_nmos w=0.5u l=5u pre_layout=0
X52 unit5 nbias vss vss sg13_lv_nmos w=0.5u l=5u pre_layout=0
X53 unit5 nbias vss vss sg13_lv_nmos w=0.5u l=5u pre_layout=0
X54 vss nbias unit5 vss sg13_lv_nmos w=0.5u l=5u pre_layout=0
X55 unit5 nbias vss vss sg13_lv_nmos w=0.5u l=5u pre_layout=0
X56 unit5 nbias vss vss sg13_lv_nmos w=0.5u l=5u pre_layout=0
X57 unit5 nbias vss vss sg13_lv_nmos w=0.5u l=5u pre_layout=0
X58 unit5 nbias vss vss sg13_lv_nmos w=0.5u l=5u pre_layout=0
X59 vss nbias unit5 vss sg13_lv_nmos w=0.5u l=5u pre_layout=0
X60 unit5 nbias vss vss sg13_lv_nmos w=0.5u l=5u pre_layout=0
X61 unit5 nbias vss vss sg13_lv_nmos w=0.5u l=5u pre_layout=0
X62 unit5 nbias vss vss sg13_lv_nmos w=0.5u l=5u pre_layout=0
X63 vss nbias vss vss sg13_lv_nmos w=0.5u l=5u pre_layout=0
X64 sum off5 unit5 vdd sg13_lv_pmos w=2u l=0.13u pre_layout=0
.ends didt_trim
