* caldrift calibration run: power-up with vos_lsb planted at the amplifier's + input, the SAR acting
* The command bench sets .temp, vos_lsb and lsb before this body.
.param vos = {vos_lsb * lsb}
.include $ROOT/spice/bg_core.spice
.include $ROOT/spice/bg_amp.spice
.include $ROOT/build/benches/bandgap_analog_vos.spice
.include $ROOT/spice/bandgap_top.spice
.include $ROOT/benches/include/powerup.sp
.model cal_sar_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/sim/cal_sar.vvp"]

xtop vdd 0 vref clk rst_n valid trim0 trim1 trim2 trim3 trim4 bandgap_top

* the search ends and the code is held from about 49 us (53 us on a clock 10 % slow)
.save v(vdd) v(trim0) v(trim1) v(trim2) v(trim3) v(trim4)
.control
* 250 ns of print step, which is also the largest time step, as in the startup deck
tran 250n 56u
meas tran vdd_end find v(vdd) at=55u
meas tran t0 find v(trim0) at=55u
meas tran t1 find v(trim1) at=55u
meas tran t2 find v(trim2) at=55u
meas tran t3 find v(trim3) at=55u
meas tran t4 find v(trim4) at=55u
let trip = 0.5 * vdd_end
let code = (t0 gt trip) + 2 * (t1 gt trip) + 4 * (t2 gt trip) + 8 * (t3 gt trip) + 16 * (t4 gt trip)
echo "code = $&code"
.endc
.end
