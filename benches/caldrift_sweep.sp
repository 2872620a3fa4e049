* caldrift sweep: closed loop from -40 to 125 C holding code, with vos_lsb still planted
* The command bench sets code, vos_lsb, lsb and maybe temp_step before this body, and reads sweep.txt.
.param vos = {vos_lsb * lsb}
.param temp_step = 5
.csparam temp_step = {temp_step}
.include $ROOT/spice/bg_core.spice
.include $ROOT/spice/bg_amp.spice
.include $ROOT/build/benches/bandgap_analog_vos.spice
.include $ROOT/benches/include/closed_loop.sp

vsup vdd 0 {vdd}
vwire amp_sw amp_out 0

.control
dc temp -40 125 $&temp_step
set wr_singlescale
wrdata sweep.txt v(vref)
let points = length(v(vref))
echo "points = $&points"
.endc
.end
