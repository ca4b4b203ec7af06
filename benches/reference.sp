Reference unit current and common mode, loaded by the macro
.include $ROOT/benches/coil.spice
.include $ROOT/benches/leaves.spice
.include $ROOT/circuit/didt_core.spice
.include $ROOT/benches/enabled_macro.spice

* SUPPLIES
VDD vdd 0 {vdd}

* LINE CURRENT
ILOAD line_out 0 0.1

* UNIT PROBE
* One more unit of the tails' shape reads the current that nbias sets.
VPROBE probe 0 0.6
XPROBE probe xdut.nbias 0 0 sg13_lv_nmos w=5u l=1u as=1.7p ad=1.7p ps=10.68u pd=10.68u

* The current is taken from a transient, because a failed operating point silently turns into one.
.options method=gear reltol=1e-4
.control
save i(VPROBE) xdut.vcm
tran 1n 400n
meas tran iprobe avg i(VPROBE) from=300n to=400n
meas tran vcm avg v(xdut.vcm) from=300n to=400n
let unit = -iprobe * 1e6
echo "unit_ua = $&unit"
echo "vcm_v = $&vcm"
.endc
.end
