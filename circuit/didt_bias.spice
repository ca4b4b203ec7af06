.subckt didt_bias vdd vss en nbias vcm

* ENABLE INVERTER
XMIP enb en vdd vdd sg13_lv_pmos w=1u l=0.3u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMIN enb en vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* PMOS MIRROR
XMPA ng pg vdd vdd sg13_lv_pmos w=10u l=1u as=3.4p ad=3.4p ps=20.68u pd=20.68u ; 2.5 uA/um keeps |Vgs| low at ss_cold
XMPB pg pg vdd vdd sg13_lv_pmos w=10u l=1u as=3.4p ad=3.4p ps=20.68u pd=20.68u
XMPN nbias pg vdd vdd sg13_lv_pmos w=10u l=1u as=3.4p ad=3.4p ps=20.68u pd=20.68u

* BETA MULTIPLIER
* The drain of XM2 follows vdd - |Vgs| of the PMOS diode. At L = 0.3u its weak-inversion
* DIBL moved gm·XRS by 13% from 1.08 to 1.32 V, so the pair is drawn at L = 1u.
XM1 ng ng vss vss sg13_lv_nmos w=20u l=1u as=6.8p ad=6.8p ps=40.68u pd=40.68u ; W/L of a stage-1 finger, L = 1u to hold DIBL down
XM2A d2 g2 ns vss sg13_lv_nmos w=20u l=1u as=6.8p ad=6.8p ps=40.68u pd=40.68u ; K = 4
XM2B d2 g2 ns vss sg13_lv_nmos w=20u l=1u as=6.8p ad=6.8p ps=40.68u pd=40.68u
XM2C d2 g2 ns vss sg13_lv_nmos w=20u l=1u as=6.8p ad=6.8p ps=40.68u pd=40.68u
XM2D d2 g2 ns vss sg13_lv_nmos w=20u l=1u as=6.8p ad=6.8p ps=40.68u pd=40.68u
XRS ns vss vss rppd w=1u l=10.6u ; 2.8 kohm sets 25 uA at tt
XRG ng g2 vss rppd w=0.5u l=20u ; carries no DC current, loop-gain probe point

* UNIT DIODE
XMU nbias nbias vss vss sg13_lv_nmos w=5u l=1u as=1.7p ad=1.7p ps=10.68u pd=10.68u

* COMMON-MODE REPLICA
* The replica runs at six units to keep the source resistance of vcm near 2 kohm.
XMPV1 vcm pg vdd vdd sg13_lv_pmos w=10u l=1u as=3.4p ad=3.4p ps=20.68u pd=20.68u
XMPV2 vcm pg vdd vdd sg13_lv_pmos w=10u l=1u as=3.4p ad=3.4p ps=20.68u pd=20.68u
XMPV3 vcm pg vdd vdd sg13_lv_pmos w=10u l=1u as=3.4p ad=3.4p ps=20.68u pd=20.68u
XMPV4 vcm pg vdd vdd sg13_lv_pmos w=10u l=1u as=3.4p ad=3.4p ps=20.68u pd=20.68u
XMPV5 vcm pg vdd vdd sg13_lv_pmos w=10u l=1u as=3.4p ad=3.4p ps=20.68u pd=20.68u
XMPV6 vcm pg vdd vdd sg13_lv_pmos w=10u l=1u as=3.4p ad=3.4p ps=20.68u pd=20.68u
XMR1 vcm vcm vs vss sg13_lv_nmos w=6u l=0.3u as=2.04p ad=2.04p ps=12.68u pd=12.68u ; input device at its density
XMR2 vcm vcm vs vss sg13_lv_nmos w=6u l=0.3u as=2.04p ad=2.04p ps=12.68u pd=12.68u
XMR3 vcm vcm vs vss sg13_lv_nmos w=6u l=0.3u as=2.04p ad=2.04p ps=12.68u pd=12.68u
XMR4 vcm vcm vs vss sg13_lv_nmos w=6u l=0.3u as=2.04p ad=2.04p ps=12.68u pd=12.68u
XMR5 vcm vcm vs vss sg13_lv_nmos w=6u l=0.3u as=2.04p ad=2.04p ps=12.68u pd=12.68u
XMR6 vcm vcm vs vss sg13_lv_nmos w=6u l=0.3u as=2.04p ad=2.04p ps=12.68u pd=12.68u
XRH vs vss vss rppd w=2u l=13.5u ; tail headroom, I·R follows the tail Vdsat
XMCA vss vcm vss vss sg13_lv_nmos w=8u l=8u as=2.72p ad=2.72p ps=16.68u pd=16.68u ; 1 pF holds vcm against fast coil steps
XMCB vss vcm vss vss sg13_lv_nmos w=8u l=8u as=2.72p ad=2.72p ps=16.68u pd=16.68u

* START-UP
* XMSU feeds the two diodes while nbias is low. Its source sits on ng, so it
* is reverse biased and carries nothing once the reference runs.
XMSP sx enb vdd vdd sg13_lv_pmos w=0.3u l=30u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; 0.4 uA sense pull-up
XMSN sx nbias vss vss sg13_lv_nmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMSU pg sx ng vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* POWER-DOWN
* XMS2 keeps vdd off the degenerated pair, which leaks at L = 0.3u once pg is
* pulled up.
XMS2 pg en d2 vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMDP pg en vdd vdd sg13_lv_pmos w=1u l=0.3u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMDG ng enb vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMDN nbias enb vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMDV vcm enb vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMDS sx enb vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u

.ends didt_bias
