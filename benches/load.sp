* load: VREF's change under 100 nA of DC load, and its output resistance, trim at code 16
.include $ROOT/spice/bg_core.spice
.include $ROOT/spice/bg_amp.spice
.include $ROOT/spice/bandgap_analog.spice
.include $ROOT/benches/include/closed_loop.sp

vsup vdd 0 {vdd}
vwire amp_sw amp_out 0
iload vref 0 dc 0 ac 1

.control
dc iload 0 100n 100n
let shift_mv = (v(vref)[1] - v(vref)[0]) * 1e3
let drop_mv = abs(shift_mv)
echo "load_100na_mv = $&drop_mv"
ac lin 1 1 1
let rout = abs(v(vref)) / 1e3
echo "rout_kohm = $&rout"
.endc
.end
