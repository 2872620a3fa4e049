* caloffset: power-up with a planted amplifier offset of vos_lsb units of 0.25 mV at the amplifier's + input
* The offset source sits in the bench's own copy of bandgap_analog, which make writes from the product's.
.param vos_lsb = 0
.param lsb = 0.25m
.param vos = {vos_lsb * lsb}
.include $ROOT/spice/bg_core.spice
.include $ROOT/spice/bg_amp.spice
.include $ROOT/build/benches/bandgap_analog_vos.spice
.include $ROOT/spice/bandgap_top.spice
.include $ROOT/benches/include/powerup.sp
.model cal_sar_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/sim/cal_sar.vvp"]

* the 0.25 mV unit as a node, for the measurements below
vlsb lsb_probe 0 {lsb}

xtop vdd 0 vref clk rst_n valid trim0 trim1 trim2 trim3 trim4 bandgap_top

.save v(lsb_probe) v(xtop.xana.a) v(xtop.xana.b) v(vdd) v(vref) v(valid) v(trim0) v(trim1) v(trim2) v(trim3) v(trim4) i(vsup)
.control
* The print step is also ngspice's largest time step. 250 ns takes about half the time of 20 ns, with the
* same codes and VREF within 2 uV (design notes, section "CI time").
tran 250n 180u
meas tran vref_end avg v(vref) from=100u to=110u
meas tran iavg avg i(vsup) from=170u to=180u
meas tran vdd_end find v(vdd) at=105u
meas tran t0 find v(trim0) at=105u
meas tran t1 find v(trim1) at=105u
meas tran t2 find v(trim2) at=105u
meas tran t3 find v(trim3) at=105u
meas tran t4 find v(trim4) at=105u
let trip = 0.5 * vdd_end
let code = (t0 gt trip) + 2 * (t1 gt trip) + 4 * (t2 gt trip) + 8 * (t3 gt trip) + 16 * (t4 gt trip)
* in closed loop the amplifier holds B - A at minus its remaining input offset
meas tran lsb_v find v(lsb_probe) at=105u
meas tran a_end avg v(xtop.xana.a) from=100u to=110u
meas tran b_end avg v(xtop.xana.b) from=100u to=110u
let residual = abs(b_end - a_end) / lsb_v
let icore = -iavg * 1e6
* VREF when VALID rises against VREF long after the clock stops
meas tran vref_final avg v(vref) from=170u to=180u
let valid_share = v(valid) / (v(vdd) + 1e-3)
meas tran tvalid when valid_share=0.5 rise=1
meas tran vref_at_valid find v(vref) at=tvalid
let valid_err = abs(vref_at_valid - vref_final) * 1e3
echo "code = $&code"
echo "residual_lsb = $&residual"
echo "vref = $&vref_end"
echo "icore_ua = $&icore"
echo "valid_error_mv = $&valid_err"
.endc
.end
