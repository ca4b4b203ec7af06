.subckt didt_stage1 vdd vss inp inn outp outn nbias vcm en

* ENABLE INVERTER
XMI1 en_b en vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMI2 en_b en vdd vdd sg13_lv_pmos w=1u l=0.3u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* INPUT BIAS
XRBP inp rb_p vss rppd w=0.5u l=46u ; 24 kohm, above 21 kohm at bcs
XRBN inn rb_n vss rppd w=0.5u l=46u
XMBNP rb_p en vcm vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; carries no DC current
XMBPP rb_p en_b vcm vdd sg13_lv_pmos w=1u l=0.3u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; passes vcm where the NMOS is weak at ss, 1.08 V
XMBNN rb_n en vcm vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMBPN rb_n en_b vcm vdd sg13_lv_pmos w=1u l=0.3u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* The coil floats once Rb is open, so the inputs are tied low in power-down.
XMGP inp en_b vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMGN inn en_b vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* INPUT PAIR
XM1 outn inp src_p vss sg13_lv_nmos w=72u l=0.3u ng=12 as=15.48p ad=13.68p ps=89.16u pd=76.56u ; 4.2 uA/um at the W/L of the reference diode, gm = 4.5 mS, 21.6 um2 for flicker
XM2 outp inn src_n vss sg13_lv_nmos w=72u l=0.3u ng=12 as=15.48p ad=13.68p ps=89.16u pd=76.56u

* DEGENERATION AND LOADS
XRDEG src_p src_n vss rppd w=2u l=2.22u ; 320 ohm, D1 = 0.73 keeps Rdeg noise and the hot drop down
XRLP vdd outp vss rppd w=2u l=8.6u ; 1.15 kohm sets A1 = 2.45 with the pair's own output resistance
XRLN vdd outn vss rppd w=2u l=8.6u

* TAILS
XMT1 tail_p nbias vss vss sg13_lv_nmos w=60u l=1u ng=12 as=12.9p ad=11.4p ps=75.16u pd=64.56u ; 12 units, 60 um2 for flicker
XMT2 tail_n nbias vss vss sg13_lv_nmos w=60u l=1u ng=12 as=12.9p ad=11.4p ps=75.16u pd=64.56u

* The switches sit above the tails, because a drop in the tail source would lower
* the tail current by about 1% per mV.
XMS1 src_p en tail_p vss sg13_lv_nmos w=20u l=0.13u ng=4 as=5.3p ad=3.8p ps=32.12u pd=21.52u ; about 20 mV at 300 uA
XMS2 src_n en tail_n vss sg13_lv_nmos w=20u l=0.13u ng=4 as=5.3p ad=3.8p ps=32.12u pd=21.52u

.ends didt_stage1
