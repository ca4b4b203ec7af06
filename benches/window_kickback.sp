di/dt monitor output disturbed by the excursion window switching, code 1 against code 15
.include $ROOT/benches/coil.spice
.include $ROOT/circuit/didt_core.spice
.include $ROOT/benches/trimmed_macro.spice

* SUPPLIES
VDD vdd 0 {vdd}

* CODE 1 FIRST, UNTRIMMED
.param thr_code=1 trim_code=0

* FLAGS CLEARED FOR THE FIRST 10 NS
VCLR flag_clr 0 PWL(0 {vdd_dig} 10n {vdd_dig} 10.1n 0)

* LINE CURRENT
* Three ramp pairs of +40 and -40 mA/ns, 4 ns each, 8 ns apart, each slope change spread over 0.2 ns.
* Code 1 trips at about 4 mA/ns, so both comparators switch on every ramp. Code 15 trips at 57 mA/ns or
* more and never switches, while its tails and its gates load s2 exactly as at code 1.
ILOAD line_out 0 PWL(0 0.5 20n 0.5 20.2n 0.504 24n 0.656 24.2n 0.66 32n 0.66 32.2n 0.656 36n 0.504
+ 36.2n 0.5 44n 0.5 44.2n 0.504 48n 0.656 48.2n 0.66 56n 0.66 56.2n 0.656 60n 0.504 60.2n 0.5 68n 0.5
+ 68.2n 0.504 72n 0.656 72.2n 0.66 80n 0.66 80.2n 0.656 84n 0.504 84.2n 0.5 100n 0.5)

.options method=gear reltol=1e-4
.control
save v(outp) v(outn) v(flag_hi) v(flag_lo) v(vdd)
set wr_singlescale
set wr_vecnames

* The post script compares the two runs on one time grid.
foreach code 1 15
  alterparam thr_code = $code
  reset
  tran 10p 100n 0 20p
  let vd = v(outp) - v(outn)
  wrdata kick_code_$code vd v(flag_hi) v(flag_lo) v(vdd)
end
.endc
.end
