Reference start-up, enable edge and supply ramp

* Copy a starts on an enable edge with the supply up. Copy b has the enable
* high and sees a 1 us supply ramp. Settling is read on the current drawn by
* each copy's 60 units of load.

* SUPPLIES
vsupa supa 0 {vdd}
rsupa supa vdda 1
vsupb supb 0 pwl(0 0 100n 0 1100n {vdd})
rsupb supb vddb 1

* ENABLE
vctl ctl 0 pulse(0 {vdd} 200n 100p 100p 10u 20u)
xbufa ena ctl vdda 0 sg13g2_buf_1
xbufb enb vddb vddb 0 sg13g2_buf_1

* DEVICES
xduta vdda 0 ena nbiasa vcma didt_bias
xwnba nbiasa 0 cparasitic c=30f
xwcma vcma 0 cparasitic c=8f
xdutb vddb 0 enb nbiasb vcmb didt_bias
xwnbb nbiasb 0 cparasitic c=30f
xwcmb vcmb 0 cparasitic c=8f

* LOADS OF COPY A
vin1a vdda in1a 0
xin1a in1a vcma tail1a 0 sg13_lv_nmos w=72u l=0.3u ng=8
xtl1a tail1a nbiasa 0 0 sg13_lv_nmos w=60u l=1u ng=12
xin2a in1a vcma tail2a 0 sg13_lv_nmos w=72u l=0.3u ng=8
xtl2a tail2a nbiasa 0 0 sg13_lv_nmos w=60u l=1u ng=12
vst2a drain2a 0 0.3
xtl3a drain2a nbiasa 0 0 sg13_lv_nmos w=60u l=1u ng=12
vfola drain3a 0 0.3
xtl4a drain3a nbiasa 0 0 sg13_lv_nmos w=120u l=1u ng=24

* LOADS OF COPY B
vin1b vddb in1b 0
xin1b in1b vcmb tail1b 0 sg13_lv_nmos w=72u l=0.3u ng=8
xtl1b tail1b nbiasb 0 0 sg13_lv_nmos w=60u l=1u ng=12
xin2b in1b vcmb tail2b 0 sg13_lv_nmos w=72u l=0.3u ng=8
xtl2b tail2b nbiasb 0 0 sg13_lv_nmos w=60u l=1u ng=12
vst2b drain2b 0 0.3
xtl3b drain2b nbiasb 0 0 sg13_lv_nmos w=60u l=1u ng=12
vfolb drain3b 0 0.3
xtl4b drain3b nbiasb 0 0 sg13_lv_nmos w=120u l=1u ng=24

.control
save ena vddb i(vin1a) i(vst2a) i(vfola) i(vin1b) i(vst2b) i(vfolb)
tran 0.2n 2.7u 0 1n

let iloada = i(vin1a) - i(vst2a) - i(vfola)
let iloadb = i(vin1b) - i(vst2b) - i(vfolb)

* EVENTS
let ok = 1
let vfa = -1
let vfb = -1
meas tran vfa avg v(ena) from=2.5u to=2.7u
meas tran vfb avg v(vddb) from=2.5u to=2.7u
if vfa <= 0 or vfb <= 0
  let ok = 0
end
let tha = 0.5*vfa
let thb = 0.98*vfb
let ta = -1
let tb = -1
meas tran ta when v(ena)=$&tha rise=1
meas tran tb when v(vddb)=$&thb rise=1
if ta <= 0 or tb <= 0
  let ok = 0
end

* FINAL CURRENTS
let ifa = -1
let ifb = -1
meas tran ifa avg iloada from=2.5u to=2.7u
meas tran ifb avg iloadb from=2.5u to=2.7u
if ifa <= 0 or ifb <= 0
  let ok = 0
end

* LAST EXIT FROM THE 2% BAND
let outa = abs(iloada - ifa) gt 0.02*ifa
let outb = abs(iloadb - ifb) gt 0.02*ifb
let sa = vecmax(time*outa) - ta
let sb = vecmax(time*outb) - tb
if sa < 0
  let sa = 0
end
if sb < 0
  let sb = 0
end
let sa_ns = sa*1e9
let sb_ns = sb*1e9
let ifa_ua = ifa*1e6
let ifb_ua = ifb*1e6
echo "enable edge: $&sa_ns ns, load current $&ifa_ua uA"
echo "supply ramp: $&sb_ns ns, load current $&ifb_ua uA"
if ok = 1
  let settle = max(sa_ns, sb_ns)
  echo "settle_ns = $&settle"
else
  echo "settle_ns not measured"
end
.endc
.end
