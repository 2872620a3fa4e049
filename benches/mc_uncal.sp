* mc uncalibrated: closed loop at code 16 (the trim's reset value) from a DC operating point
.include $ROOT/spice/bg_core.spice
.include $ROOT/spice/bg_amp.spice
.include $ROOT/spice/bandgap_analog.spice
.include $ROOT/benches/include/closed_loop.sp

vsup vdd 0 {vdd}
vwire amp_sw amp_out 0

.control
op
let uncal = v(vref)
echo "vref_uncal = $&uncal"
.endc
.end
