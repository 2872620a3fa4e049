* tc: VREF from -40 to 125 C at trim 16, box method
.include $ROOT/spice/bg_core.spice
.include $ROOT/spice/bg_amp.spice
.include $ROOT/spice/bandgap_analog.spice
.include $ROOT/benches/include/closed_loop.sp

vsup vdd 0 {vdd}
vwire amp_sw amp_out 0

.control
dc temp -40 125 5
let vmax = maximum(v(vref))
let vmin = minimum(v(vref))
meas dc vnom find v(vref) at=27
let tc = (vmax - vmin) / (vnom * 165) * 1e6
echo "tc_ppm = $&tc"
echo "vref_min = $&vmin"
echo "vref_max = $&vmax"
wrdata vref_temp.txt v(vref)
.endc
.end
