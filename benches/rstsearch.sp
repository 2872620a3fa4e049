* rstsearch: reset asserted during the search with the amplifier output at the top rail, then a full calibration
.param vos_lsb = 12
.param lsb = 0.25m
.param vos = {vos_lsb * lsb}
.include $ROOT/spice/bg_core.spice
.include $ROOT/spice/bg_amp.spice
.include $ROOT/build/benches/bandgap_analog_vos.spice
.include $ROOT/spice/bandgap_top.spice
.include $ROOT/benches/include/powerup.sp
.model cal_sar_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/sim/cal_sar.vvp"]

* reset late in the second trial's settling, with the output high: the trial's code is set at 25 us, eq falls at
* 26 us and the strobe comes at 30 us
* The first trial comes before VREF has charged at cold, so the lowest VREF would read the ramp, not the reset.
.param rst_again = 29.2u

vlsb lsb_probe 0 {lsb}
xtop vdd 0 vref clk rst_n valid trim0 trim1 trim2 trim3 trim4 bandgap_top

.save v(lsb_probe) v(vdd) v(vref) v(xtop.amp_out) v(xtop.xana.vg) v(xtop.xana.a) v(xtop.xana.b)
+ v(trim0) v(trim1) v(trim2) v(trim3) v(trim4) i(vsup)
.control
tran 20n 140u
meas tran out_at_reset find v(xtop.amp_out) at=29.2u
meas tran vdd_end find v(vdd) at=135u
let out_share = out_at_reset / vdd_end
meas tran vref_low min v(vref) from=29.2u to=140u
meas tran vg_high max v(xtop.xana.vg) from=29.2u to=140u
meas tran vref_end avg v(vref) from=130u to=140u
meas tran iavg avg i(vsup) from=130u to=140u
meas tran lsb_v find v(lsb_probe) at=135u
meas tran a_end avg v(xtop.xana.a) from=130u to=140u
meas tran b_end avg v(xtop.xana.b) from=130u to=140u
let residual = abs(b_end - a_end) / lsb_v
let icore = -iavg * 1e6
echo "out_at_reset_share = $&out_share"
echo "vref_min = $&vref_low"
echo "vg_max = $&vg_high"
echo "vref = $&vref_end"
echo "icore_ua = $&icore"
echo "residual_lsb = $&residual"
.endc
.end
