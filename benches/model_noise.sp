* model, decision noise: the amplifier as it stands in the search (inputs tied, Cc out, output divider on, half step
* on, trim 16) with the divider and the comparator's preamplifier, from .noise to the preamplifier's outputs
* The command bench sets vbe1, Q1's VBE at the corner's temperature.
.param vbe1 = 0.65
.include $ROOT/spice/bg_amp.spice

xbias vdd 0 iamp ivi icas vpark vflat bg_bias
xamp vdd 0 inp inn out iamp dacp dacn hi lo vpark lo bg_amp
xdac vdd 0 vflat ivi icas lo lo lo lo hi dacp dacn hi cal_dac
xdiv vdd 0 hi mid cal_div
xcomp vdd 0 out mid lo hi cmp cal_comp

vsup vdd 0 {vdd}
vhi hi 0 {vdd}
vlo lo 0 0

* both inputs at Q1's emitter; a servo that acts only at DC puts the output at the comparator's threshold
vinn inn 0 {vbe1}
vin inp servo dc 0 ac 1
eservo servo inn held threshold -1000
rhold out held 1g noisy=0
chold held 0 1
rthreshold mid threshold 1g noisy=0
cthreshold threshold 0 1

.control
op
let threshold_mv = (v(out) - v(mid)) * 1e3
ac lin 1 1k 1k
let gain = abs(v(xcomp.net3) - v(xcomp.net4))
* The search takes 40 cycles of 1 us, and noise slower than 25 kHz is part of the offset that it finds.
noise v(xcomp.net3, xcomp.net4) vin dec 20 25k 1g
setplot noise2
let total = onoise_total
let noise_uv = total / ac1.gain * 1e6
echo "threshold_mv = $&op1.threshold_mv"
echo "gain = $&ac1.gain"
echo "noise_uv = $&noise_uv"
.endc
.end
