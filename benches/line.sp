* line: VREF across the supply range at the corner's temperature
.include $ROOT/spice/bg_core.spice
.include $ROOT/spice/bg_amp.spice
.include $ROOT/spice/bandgap_analog.spice
.include $ROOT/benches/include/closed_loop.sp

vsup vdd 0 {vdd}
vwire amp_sw amp_out 0

.control
* amplifier's input offset in closed loop, at the corner's supply
op
let vos = (v(xdut.b) - v(xdut.a)) * 1e6
echo "vos_uv = $&vos"

dc vsup 1.62 1.98 0.04
let dv = (maximum(v(vref)) - minimum(v(vref))) * 1e3
let offset = v(xdut.b) - v(xdut.a)
let last = length(offset) - 1
let shift = abs(offset[last] - offset[0]) * 1e6
echo "dvref_mv = $&dv"
echo "vos_shift_uv = $&shift"
.endc
.end
