* dropout: closed loop at trim 16, the supply swept down from 1.62 V to 1.0 V at the corner's temperature
* Under the sign-off's hsa setting every DC point ends in gmin stepping (1 to 2 s each), so a 20 mV sweep finds
* the knee and a 1 mV sweep over the 20 mV above it places it. The fine sweep's first point must repeat the
* coarse sweep's VREF there, or the run has found another operating point and prints no figure.
.include $ROOT/spice/bg_core.spice
.include $ROOT/spice/bg_amp.spice
.include $ROOT/spice/bandgap_analog.spice
.include $ROOT/benches/include/closed_loop.sp

vsup vdd 0 {vdd}
vwire amp_sw amp_out 0

.control
dc vsup 1.62 1.0 -20m
let sup = v(vdd)
let vref0 = v(vref)[0]
let band = 0.005 * vref0
let outside = abs(v(vref) - vref0) gt band
* the highest supply of the coarse sweep at which VREF is outside the band (0 where none is)
let v_out = maximum(sup * outside)
echo "vref_1v62 = $&vref0"
if v_out gt 0
  let v_top = v_out + 0.02
  let vref_top = minimum(v(vref) + 10 * (abs(sup - v_top) gt 1e-4))
  set s_top = $&v_top
  set s_out = $&v_out
  set s_vref0 = $&vref0
  set s_vref_top = $&vref_top
  dc vsup $s_top $s_out -1m
  let sup = v(vdd)
  let vref0 = $s_vref0
  let v_top = $s_top
  let band = 0.005 * vref0
  let agree = abs(v(vref)[0] - $s_vref_top)
  let outside = abs(v(vref) - vref0) gt band
  let v_out = maximum(sup * outside)
  let vmin = minimum(sup + 10 * (sup le v_out))
  let vref_knee = minimum(v(vref) + 10 * (sup ne vmin))
  if agree gt 1e-3
    echo "vmin_v: the fine sweep starts $&agree V from the coarse sweep's VREF at $s_top V, no figure"
  else
    if v_out gt v_top - 5e-4
      echo "vmin_v: the fine sweep has VREF outside the band at its top point $s_top V, no figure"
    else
      if v_out lt 0.5
        echo "vmin_v: the fine sweep has VREF within the band down to $s_out V, unlike the coarse sweep, no figure"
      else
        echo "vref_at_vmin = $&vref_knee"
        echo "vmin_v = $&vmin"
      end
    end
  end
else
* no crossing down to 1.0 V: no figure, so the row fails
  echo "vmin_v: VREF stayed within 0.5 % down to 1.0 V, no crossing found"
end
.endc
.end
