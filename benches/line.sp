* line: VREF across the supply range at the corner's temperature
.include $ROOT/spice/bg_core.spice
.include $ROOT/spice/bg_amp.spice
.include $ROOT/spice/bandgap_analog.spice
.include $ROOT/benches/include/closed_loop.sp

vsup vdd 0 {vdd}
vwire amp_sw amp_out 0

.control
dc vsup 1.62 1.98 0.04
let dv = (maximum(v(vref)) - minimum(v(vref))) * 1e3
echo "dvref_mv = $&dv"
.endc
.end
