* noise: VREF noise in closed loop, trim at code 16, 2 pF on VREF
.include $ROOT/spice/bg_core.spice
.include $ROOT/spice/bg_amp.spice
.include $ROOT/spice/bandgap_analog.spice
.include $ROOT/benches/include/closed_loop.sp

vsup vdd 0 dc {vdd} ac 1
vwire amp_sw amp_out 0

* each .noise run integrates over its own band, so the two bands are two runs
.control
noise v(vref) vsup dec 20 0.1 10
let low_uv = onoise_total * 1e6
noise v(vref) vsup dec 20 10 1e6
let wide_uv = onoise_total * 1e6
setplot noise3
let spot = onoise_spectrum[40] * 1e9
let f_spot = frequency[40]
echo "spot_hz = $&f_spot"
echo "spot_1k_nv = $&spot"
echo "noise_0p1_10_uv = $&noise2.low_uv"
echo "noise_10_1meg_uv = $&noise4.wide_uv"
let density_nv = onoise_spectrum * 1e9
wrdata noise_density.txt density_nv
.endc
.end
