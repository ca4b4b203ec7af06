.subckt didt_stage2 vdd vss inp inn outp outn nbias en

* INPUT PAIR
XM1 outn inp src_p vss sg13_lv_nmos w=30u l=0.3u ng=6 as=7.2p ad=5.7p ps=42.88u pd=32.28u ; 5 uA/um, gm = 2.2 mS, wide to keep Vgs low above the tails
XM2 outp inn src_n vss sg13_lv_nmos w=30u l=0.3u ng=6 as=7.2p ad=5.7p ps=42.88u pd=32.28u

* DEGENERATION AND LOADS
XRDEG src_p src_n vss rppd w=1u l=5.16u ; 1.4 kohm, D2 = 1.5
XRLP vdd outp vss rppd w=1u l=7.98u ; 2.1 kohm sets A2 = 1.55 with the pair's own output resistance
XRLN vdd outn vss rppd w=1u l=7.98u

* TAILS
XMT1 tail_p nbias vss vss sg13_lv_nmos w=30u l=1u ng=6 as=7.2p ad=5.7p ps=42.88u pd=32.28u ; 6 units
XMT2 tail_n nbias vss vss sg13_lv_nmos w=30u l=1u ng=6 as=7.2p ad=5.7p ps=42.88u pd=32.28u

* The switches see the full supply in power-down, because the pair gates sit at vdd
* through the stage-1 loads. Their width is held to 20u for leakage.
XMS1 src_p en tail_p vss sg13_lv_nmos w=20u l=0.13u ng=4 as=5.3p ad=3.8p ps=32.12u pd=21.52u ; about 15 mV at 150 uA, 85 nA off at ff and 105 C
XMS2 src_n en tail_n vss sg13_lv_nmos w=20u l=0.13u ng=4 as=5.3p ad=3.8p ps=32.12u pd=21.52u

.ends didt_stage2
