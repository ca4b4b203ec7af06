.subckt didt_clamp vdd vss outp outn clamp_n en_amp

* CONTROL INVERTERS
XMC1 clamp clamp_n vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMC2 clamp clamp_n vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XME1 off en_amp vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XME2 off en_amp vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* OUTPUT SHORT
XMSN outp clamp outn vss sg13_lv_nmos w=12u l=0.13u ng=2 as=4.08p ad=2.28p ps=25.36u pd=12.76u ; gate only 0.7 V above the 0.4 V outputs at ss_cold, so wide: about 430 ohm there against the followers' 2 x 300 ohm
XMSP outp clamp_n outn vdd sg13_lv_pmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u ; passes the short near mid-rail where the NMOS is weak

* TIES TO VSS
XMTP outp off vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; holds the outputs low while the amplifier is off
XMTN outn off vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

.ends didt_clamp
