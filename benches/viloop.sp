* viloop: loop gain of the DAC's V-to-I converter by Tian's two injections at the OTA's feedback input
* The whole analog top level in closed loop at trim 16, from make's copies: in cal_dac_break the gate of XMO1 is
* off node x on its own port, and bandgap_analog_viloop brings x and that gate out as dac_x and dac_xg.
.include $ROOT/spice/bg_core.spice
.include $ROOT/spice/bg_amp.spice
.include $ROOT/build/benches/cal_dac_break.spice
.include $ROOT/build/benches/bandgap_analog_viloop.spice

* as benches/include/closed_loop.sp, with the two ports of the break
.param code = 16
xdut vdd 0 vref amp_out amp_sw cmp trim_in0 trim_in1 trim_in2 trim_in3 trim_in4 lo lo lo lo lo lo lo
+ trim0 trim1 trim2 trim3 trim4 dac_x dac_xg bandgap_analog_viloop
vlo lo 0 0
vt0 trim_in0 0 {vdd * (floor(code / 1) - 2 * floor(code / 2))}
vt1 trim_in1 0 {vdd * (floor(code / 2) - 2 * floor(code / 4))}
vt2 trim_in2 0 {vdd * (floor(code / 4) - 2 * floor(code / 8))}
vt3 trim_in3 0 {vdd * (floor(code / 8) - 2 * floor(code / 16))}
vt4 trim_in4 0 {vdd * floor(code / 16)}
cload vref 0 2p

vsup vdd 0 {vdd}
vwire amp_sw amp_out 0
* the break: the series source from x (driver) to the gate of XMO1 (load), the current into the gate's side;
* both carry 0 in DC, so the operating point is the closed loop's
vinj dac_xg dac_x dc 0 ac 1
iinj 0 dac_xg dc 0 ac 0

.control
op
let x_mv = v(dac_x) * 1e3
let oout_mv = v(xdut.xdac.oout) * 1e3
let ifl_mv = v(xdut.xdac.ifl) * 1e3
let vflat_mv = v(xdut.vflat) * 1e3
echo "x_mv = $&x_mv"
echo "oout_mv = $&oout_mv"
echo "ifl_mv = $&ifl_mv"
echo "vflat_mv = $&vflat_mv"

ac dec 40 1 1e9
let vb1 = v(dac_xg)
alter vinj ac = 0
alter iinj ac = 1
ac dec 40 1 1e9
let id2 = i(vinj)

* Middlebrook's general double injection, which Tian's two injections give exactly, reverse path included:
* Tv = -v(x) / v(xg) with the voltage, Ti = i(to x) / i(to the gate) with the current, T = (Tv Ti - 1) / (Tv + Ti + 2)
let tv = 1 / ac1.vb1 - 1
let ti = id2 / (1 - id2)
let loopgain = (tv * ti - 1) / (tv + ti + 2)
let mag = db(loopgain)
let phase = 180 / pi * cph(loopgain)
meas ac ugf when mag=0 fall=1
meas ac phase_ugf find phase when mag=0 fall=1
let pm = 180 + phase_ugf
let gdc = mag[0]
echo "pm_deg = $&pm"
echo "ugf_hz = $&ugf"
echo "gain_db = $&gdc"
wrdata viloop_gain.txt mag phase
.endc
.end
