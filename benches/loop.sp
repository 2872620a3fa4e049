* loop: loop gain by Tian's two injections at the amplifier output, 2 pF on VREF
.include $ROOT/spice/bg_core.spice
.include $ROOT/spice/bg_amp.spice
.include $ROOT/spice/bandgap_analog.spice
.include $ROOT/benches/include/closed_loop.sp

vsup vdd 0 {vdd}
vinj amp_sw amp_out dc 0 ac 1
iinj 0 amp_sw dc 0 ac 0

.control
ac dec 40 1 1e9
let vb1 = v(amp_sw)
let iv1 = -i(vinj)
alter vinj ac = 0
alter iinj ac = 1
ac dec 40 1 1e9
let vb2 = v(amp_sw)

* no reverse path through the break: T = 1 / (vb1 + iv1 vb2 / vb1) - 1
let loopgain = 1 / (ac1.vb1 + ac1.iv1 * vb2 / ac1.vb1) - 1
let mag = db(loopgain)
let phase = 180 / pi * cph(loopgain)
meas ac ugf when mag=0 fall=1
meas ac phase_ugf find phase when mag=0 fall=1
let pm = 180 + phase_ugf
let gdc = mag[0]
echo "pm_deg = $&pm"
echo "ugf_hz = $&ugf"
echo "gain_db = $&gdc"
wrdata loop_gain.txt mag phase
.endc
.end
