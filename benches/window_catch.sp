di/dt monitor excursion window catching 2 ns di/dt pulses at code 8
.include $ROOT/benches/coil.spice
.include $ROOT/circuit/didt_core.spice
.include $ROOT/benches/trimmed_macro.spice

* SUPPLIES
VDD vdd 0 {vdd}

* CODE 8, UNTRIMMED
.param thr_code=8 trim_code=0

* FLAGS CLEARED FOR THE FIRST 20 NS
VCLR flag_clr 0 PWL(0 {vdd_dig} 20n {vdd_dig} 20.1n 0)

* LINE CURRENT
* Pulses 2 ns wide at 0.67 and 1.5 times the nominal code-8 threshold of 32 mA/ns, that is 21.3 and 48 mA/ns,
* each sign in turn, with 0.2 ns at half slope on each edge. Each current returns over 60 ns at 1.6 mA/ns or
* less, well inside the window. The small pulses come first, so a flag that they set wrongly is already high
* when its large pulse arrives.
ILOAD line_out 0 PWL(0n 0.5 50n 0.5 50.2n 0.502133 52n 0.540533 52.2n 0.542667 112.2n 0.5 200n 0.5
+ 200.2n 0.497867 202n 0.459467 202.2n 0.457333 262.2n 0.5 350n 0.5 350.2n 0.5048 352n 0.5912 352.2n 0.596
+ 412.2n 0.5 500n 0.5 500.2n 0.4952 502n 0.4088 502.2n 0.404 562.2n 0.5 650n 0.5)

.options method=gear reltol=1e-4
.control
save v(flag_hi) v(flag_lo) v(vdd) v(outp) v(outn) l.xcoil.l1#branch
tran 20p 650n 0 100p
meas tran supply find v(vdd) at=10n
let half = supply / 2

* FLAGS BEFORE EACH NEXT PULSE
meas tran hi_small_up find v(flag_hi) at=190n
meas tran lo_small_up find v(flag_lo) at=190n
meas tran hi_small_down find v(flag_hi) at=340n
meas tran lo_small_down find v(flag_lo) at=340n
meas tran hi_large_up find v(flag_hi) at=490n
meas tran lo_large_up find v(flag_lo) at=490n
meas tran lo_large_down find v(flag_lo) at=640n

* OUTCOMES
* The small pulses must leave both flags low, the large rising pulse must set flag_hi alone, and the large
* falling pulse must set flag_lo.
let set_small_up = (hi_small_up gt half) + (lo_small_up gt half)
let set_small_down = (hi_small_down gt half) + (lo_small_down gt half)
let missed_large_up = (hi_large_up lt half) + (lo_large_up gt half)
let missed_large_down = lo_large_down lt half
let wrong = set_small_up + set_small_down + missed_large_up + missed_large_down
echo "flags_small_up = $&set_small_up"
echo "flags_small_down = $&set_small_down"
echo "misses_large_up = $&missed_large_up"
echo "misses_large_down = $&missed_large_down"
echo "wrong_outcomes = $&wrong"

* WAVES FOR THE DATASHEET
let vd = v(outp) - v(outn)
let iline = l.xcoil.l1#branch
set wr_singlescale
set wr_vecnames
wrdata catch.txt iline vd v(flag_hi) v(flag_lo)
.endc
.end
