di/dt monitor offset trim search
.include $ROOT/benches/coil.spice
.include $ROOT/circuit/didt_core.spice
.include $ROOT/benches/trimmed_macro.spice

* SUPPLIES
VDD vdd 0 {vdd}

* LINE CURRENT
ILOAD line_out 0 DC 0.1

.param trim_code=0
.options method=gear reltol=1e-4
.control
* Every operating point prints one line, which the bench script checks against the search.

* UNTRIMMED OFFSET
op
let vd = v(outp) - v(outn)
let idd = -i(vdd)
echo "trim_op code = 0 plot = $curplot vd = $&vd idd = $&idd"
set found = 0
set found_vd = "$&vd"
set above = 0
set above_vd = 0
set bracketed = 0
set side = 1
if vd > 0
  set side = -1
end

* MAGNITUDE, TOP BIT FIRST
* A bit is kept while the output stays on the side of the untrimmed offset. The last bit dropped is
* then the next magnitude up from the code found.
foreach weight 32 16 8 4 2 1
  let trial = $found + $weight * ($side)
  set code = "$&trial"
  alterparam trim_code = $code
  reset
  op
  let vd = v(outp) - v(outn)
  let idd = -i(vdd)
  echo "trim_op code = $code plot = $curplot vd = $&vd idd = $&idd"
  if vd * ($side) < 0
    set found = $code
    set found_vd = "$&vd"
  else
    set above = $code
    set above_vd = "$&vd"
    set bracketed = 1
  end
end

* NEARER OF THE TWO CODES ABOUT ZERO
set chosen = $found
if $bracketed > 0
  if abs($above_vd) < abs($found_vd)
    set chosen = $above
  end
end
echo "trim_done code = $chosen"

* FULL SCALE IN BOTH SIGNS
foreach code 63 -63
  alterparam trim_code = $code
  reset
  op
  let vd = v(outp) - v(outn)
  let idd = -i(vdd)
  echo "trim_op code = $code plot = $curplot vd = $&vd idd = $&idd"
end

* CODE FOUND, HELD OVER TEMPERATURE
* The temperature is set after the reset, which would otherwise restore the header's own.
alterparam trim_code = $chosen
reset
foreach celsius -40 105
  option temp = $celsius
  op
  let vd = v(outp) - v(outn)
  let idd = -i(vdd)
  echo "trim_drift temp = $celsius code = $chosen plot = $curplot vd = $&vd idd = $&idd"
end
.endc
.end
