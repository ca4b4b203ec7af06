di/dt monitor linearity over ramps of -60 to +60 mA/ns
.include $ROOT/benches/coil.spice
.include $ROOT/circuit/didt_core.spice
.include $ROOT/benches/enabled_macro.spice

* SUPPLIES
VDD vdd 0 {vdd}

* LINE CURRENT
* Thirteen ramps of -60 to +60 mA/ns in steps of 10, 5 ns each from 20 ns, each slope change spread over 0.2 ns.
* The line starts at 1.2 A so that the current stays positive through the falling half.
ILOAD line_out 0 PWL(0 1.2 20n 1.2 20.2n 1.194 25n 0.906 25.2n 0.895 30n 0.655 30.2n 0.646 35n 0.454
+ 35.2n 0.447 40n 0.303 40.2n 0.298 45n 0.202 45.2n 0.199 50n 0.151 50.2n 0.15 55n 0.15 55.2n 0.151
+ 60n 0.199 60.2n 0.202 65n 0.298 65.2n 0.303 70n 0.447 70.2n 0.454 75n 0.646 75.2n 0.655 80n 0.895
+ 80.2n 0.906 85n 1.194 85.2n 1.2 95n 1.2)

.options method=gear reltol=1e-4
.control
save v(outp) v(outn)
tran 10p 90n 0 20p
let vd = v(outp) - v(outn)

* PLATEAUS
* Each level is read over its last 0.8 ns, 4 ns after its slope change has ended.
let k = 0
while k < 13
  let level = -60 + 10 * k
  let t_from = 24.2e-9 + 5e-9 * k
  let t_to = 25e-9 + 5e-9 * k
  meas tran plateau avg vd from=$&t_from to=$&t_to
  echo "lin_point $&level $&plateau"
  let k = k + 1
end
.endc
.end
