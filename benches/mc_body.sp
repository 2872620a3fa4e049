* mc: power-up calibration at 27 C, run once for the mismatch sample and once without mismatch
.include $ROOT/spice/bg_core.spice
.include $ROOT/spice/bg_amp.spice
.include $ROOT/spice/bandgap_analog.spice
.include $ROOT/spice/bandgap_top.spice
.include $ROOT/benches/include/powerup.sp
.model cal_sar_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/sim/cal_sar.vvp"]

xtop vdd 0 vref clk rst_n valid trim0 trim1 trim2 trim3 trim4 bandgap_top

.save v(vdd) v(vref) v(trim0) v(trim1) v(trim2) v(trim3) v(trim4)
.control
* The print step is also ngspice's largest time step. 250 ns takes about half the time of 20 ns, with the
* same codes and VREF within 2 uV (design notes, section "CI time").
tran 250n 100u
meas tran cal avg v(vref) from=92u to=100u
meas tran t0 find v(trim0) at=96u
meas tran t1 find v(trim1) at=96u
meas tran t2 find v(trim2) at=96u
meas tran t3 find v(trim3) at=96u
meas tran t4 find v(trim4) at=96u
meas tran vdd_end find v(vdd) at=96u
let trip = 0.5 * vdd_end
let code = (t0 gt trip) + 2 * (t1 gt trip) + 4 * (t2 gt trip) + 8 * (t3 gt trip) + 16 * (t4 gt trip)
echo "vref_cal = $&cal"
echo "code = $&code"
.endc
.end
