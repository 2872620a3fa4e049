* psrr: 1 V of supply ripple, VREF read at 10 kHz
.include $ROOT/spice/bg_core.spice
.include $ROOT/spice/bg_amp.spice
.include $ROOT/spice/bandgap_analog.spice
.include $ROOT/benches/include/closed_loop.sp

vsup vdd 0 dc {vdd} ac 1
vwire amp_sw amp_out 0

.control
ac dec 20 10 1e6
meas ac gain find vdb(vref) at=10e3
let psrr = -gain
echo "psrr_db = $&psrr"
let rejection = -vdb(vref)
wrdata psrr.txt rejection
.endc
.end
