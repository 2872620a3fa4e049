* ramp: power-up from a supply ramp of ramp (a parameter), rst_n released 2 us after it, then calibration
.include $ROOT/spice/bg_core.spice
.include $ROOT/spice/bg_amp.spice
.include $ROOT/spice/bandgap_analog.spice
.include $ROOT/spice/bandgap_top.spice
.model cal_sar_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/sim/cal_sar.vvp"]
.include $ROOT/benches/include/powerup.sp

* the clock runs to 95 us after the ramp, past VALID at any ramp and any clock period from 0.9 to 1.1 us
.param clk_cycles = {floor((ramp + 95u) / clk_period + 0.5)}
.csparam t_end = {ramp + 100u}
.csparam t_up = {ramp}
.csparam v_half = {vdd / 2}
xtop vdd 0 vref clk rst_n valid trim0 trim1 trim2 trim3 trim4 bandgap_top

.save v(vref) v(valid) v(vdd) v(xtop.xana.a) v(xtop.xana.b)
.control
tran 20n $&t_end
let t_last = t_end - 5u
meas tran vref_end avg v(vref) from=t_last to=t_end
meas tran a_end avg v(xtop.xana.a) from=t_last to=t_end
meas tran b_end avg v(xtop.xana.b) from=t_last to=t_end
meas tran vref_high max v(vref) from=t_up to=t_end
* an absolute threshold: while VDD is only millivolts, leakage holds VALID at a share of it
meas tran t_valid when v(valid)=v_half rise=1
let valid_after_ramp = (t_valid - t_up) * 1e6
let residual = abs(b_end - a_end) / 0.25m
echo "vref = $&vref_end"
echo "vref_max = $&vref_high"
echo "valid_after_ramp_us = $&valid_after_ramp"
echo "residual_lsb = $&residual"
.endc
.end
