.subckt didt_follower vdd vss inp inn outp outn nbias en

* ENABLE INVERTER
XMI1 en_b en vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; logic level only
XMI2 en_b en vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; pulls the header gates high in power-down

* DRAIN HEADERS
XMHP drain_p en_b vdd vdd sg13_lv_pmos w=20u l=0.3u ng=4 as=5.3p ad=3.8p ps=32.12u pd=21.52u ; L = 0.3u keeps off leakage near 1 nA/um, drop under 40 mV at 300 uA
XMHN drain_n en_b vdd vdd sg13_lv_pmos w=20u l=0.3u ng=4 as=5.3p ad=3.8p ps=32.12u pd=21.52u ; matched to XMHP

* FOLLOWERS
XMFP drain_p inp outp vss sg13_lv_nmos w=30u l=0.3u ng=6 as=5.7p ad=7.2p ps=32.28u pd=42.88u ; 10 uA/um gives gm near 3.5 mS, output pole above 1.6 GHz into 330 fF
XMFN drain_n inn outn vss sg13_lv_nmos w=30u l=0.3u ng=6 as=5.7p ad=7.2p ps=32.28u pd=42.88u ; matched to XMFP

* LOAD SOURCES
XMLP outp nbias vss vss sg13_lv_nmos w=60u l=1u ng=12 as=12.9p ad=11.4p ps=75.16u pd=64.56u ; 12 units in 5u fingers like the unit diode, 300 uA at tt
XMLN outn nbias vss vss sg13_lv_nmos w=60u l=1u ng=12 as=12.9p ad=11.4p ps=75.16u pd=64.56u ; matched to XMLP

.ends didt_follower
