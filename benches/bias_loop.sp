Reference loop gain, Tian double injection across the gate resistor

* The loop is opened at XRG, the series resistor between ng and the gates of
* the degenerated devices (g2). Its voltage injection is the Norton equivalent
* of a source in series with XRG, a current vinj/Rg across it, so nothing is
* added inside the cell. XRMEAS must keep the size of XRG.

* SUPPLY AND ENABLE
vsup vdd 0 {vdd}
ven en 0 {vdd}

* DEVICE
xdut vdd 0 en nbias vcm didt_bias
xwnb nbias 0 cparasitic c=30f
xwcm vcm 0 cparasitic c=8f

* BIAS LOADS
xin1 vdd vcm tail1 0 sg13_lv_nmos w=72u l=0.3u ng=8
xtl1 tail1 nbias 0 0 sg13_lv_nmos w=60u l=1u ng=12
xin2 vdd vcm tail2 0 sg13_lv_nmos w=72u l=0.3u ng=8
xtl2 tail2 nbias 0 0 sg13_lv_nmos w=60u l=1u ng=12
vst2 drain2 0 0.3
xtl3 drain2 nbias 0 0 sg13_lv_nmos w=60u l=1u ng=12
vfol drain3 0 0.3
xtl4 drain3 nbias 0 0 sg13_lv_nmos w=120u l=1u ng=24

* TIAN PROBE
ivinj xdut.g2 xdut.ng dc 0 ac 0
iiinj 0 xdut.g2 dc 0 ac 0

* GATE RESISTOR VALUE
irmeas 0 rmeas dc 0 ac 1
xrmeas rmeas rbias 0 rppd w=0.5u l=20u
vrmeas rbias 0 0.4

.control
save xdut.ng xdut.g2 rmeas rbias
ac lin 1 1k 1k
let rg = real(v(rmeas) - v(rbias))
let ginj = 1/rg
alter @ivinj[acmag] = $&ginj

ac dec 20 1k 10g
let vx1 = v(xdut.g2) + 1
let ix1 = (v(xdut.ng) - v(xdut.g2) - 1)/ac1.rg

alter @ivinj[acmag] = 0
alter @iiinj[acmag] = 1
ac dec 20 1k 10g
let vx2 = v(xdut.g2)
let ix2 = (v(xdut.ng) - v(xdut.g2))/ac1.rg + 1

* Tian's formula; T is positive for negative feedback
let tl = -1/(1 - 1/(2*(ac2.ix1*vx2 - ac2.vx1*ix2) + ac2.vx1 + ix2))
let tmax = vecmax(abs(tl))
let gm_db = -20*log10(tmax)
let tdc = real(tl[0])
echo "loop gain at 1 kHz: $&tdc"
echo "gain_margin_db = $&gm_db"
.endc
.end
