* model, closed loop: VREF from -40 to 125 C with the trim held at code, the sweep that the model is compared with
.include $ROOT/spice/bg_core.spice
.include $ROOT/spice/bg_amp.spice
.include $ROOT/spice/bandgap_analog.spice
.include $ROOT/benches/include/closed_loop.sp

vsup vdd 0 {vdd}
vwire amp_sw amp_out 0

.control
dc temp -40 125 15
set wr_singlescale
wrdata loop.txt v(vref)
let points = length(v(vref))
echo "points = $&points"
.endc
.end
