* trimstep: trim step and span at the amplifier input over temperature, closed loop, codes 0 8 16 24 31
.include $ROOT/spice/bg_core.spice
.include $ROOT/spice/bg_amp.spice
.include $ROOT/spice/bandgap_analog.spice
.include $ROOT/benches/include/closed_loop.sp

vsup vdd 0 {vdd}
vwire amp_sw amp_out 0

* In closed loop B - A is minus the remaining input offset, so it moves by one step a code.
.control
foreach c 0 8 16 24 31
  alterparam code = $c
  reset
  dc temp -40 125 15
  let d = v(xdut.b) - v(xdut.a)
end
let step = (dc4.d - dc2.d) / 16
let step_mean = mean(step)
let flat = (maximum(step) - minimum(step)) / 2 / step_mean * 100
let span_low = minimum(dc3.d - dc1.d) * 1e3
let span_high = minimum(dc5.d - dc3.d) * 1e3
let span = span_low
if span_high lt span_low
  let span = span_high
end
let step_uv = step_mean * 1e6
echo "step_uv = $&step_uv"
echo "step_flatness_pct = $&flat"
echo "span_low_mv = $&span_low"
echo "span_high_mv = $&span_high"
echo "span_mv = $&span"
.endc
.end
