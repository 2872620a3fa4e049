* rsthold: power-up and calibration, rst_n held low for 20 us after VALID, then a second calibration
.include $ROOT/spice/bg_core.spice
.include $ROOT/spice/bg_amp.spice
.include $ROOT/spice/bandgap_analog.spice
.include $ROOT/spice/bandgap_top.spice
.model cal_sar_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/sim/cal_sar.vvp"]

.include $ROOT/benches/include/powerup.sp

* VALID rises at about 91 us; the reset is held from 100 to 120 us and the clock runs to 240 us
.param rst_again = 100u
.param rst_len = 20u
.param clk_cycles = 239
xtop vdd 0 vref clk rst_n valid trim0 trim1 trim2 trim3 trim4 bandgap_top

.save v(vref) v(valid) v(vdd) i(vsup) v(trim0) v(trim1) v(trim2) v(trim3) v(trim4)
.control
tran 20n 240u
meas tran vref_high max v(vref) from=10u to=240u
meas tran vref_reset_min min v(vref) from=105u to=120u
meas tran iavg_reset avg i(vsup) from=110u to=120u
meas tran vref_end avg v(vref) from=230u to=240u
meas tran vdd_end find v(vdd) at=235u
let valid_share = v(valid) / (v(vdd) + 1e-3)
meas tran t_valid_again when valid_share=0.5 rise=2
meas tran c0 find v(trim0) at=235u
meas tran c1 find v(trim1) at=235u
meas tran c2 find v(trim2) at=235u
meas tran c3 find v(trim3) at=235u
meas tran c4 find v(trim4) at=235u
let half = 0.5 * vdd_end
let code = (c0 gt half) + 2 * (c1 gt half) + 4 * (c2 gt half) + 8 * (c3 gt half) + 16 * (c4 gt half)
let idd_reset = -iavg_reset * 1e6
let t_again = t_valid_again * 1e6
echo "vref_max = $&vref_high"
echo "vref_reset_min = $&vref_reset_min"
echo "idd_reset_ua = $&idd_reset"
echo "valid_again_us = $&t_again"
echo "vref = $&vref_end"
echo "code = $&code"
.endc
.end
