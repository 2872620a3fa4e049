* rarray: R2/R1 of the resistor array against 39/4, strings biased as in the core
xr r1a r1b r2a r2b 0 bg_rarray

* R1 from b to Q2's emitter, R2 from VREF to Q3's emitter, 3 uA each at 27 C
ve2 r1b 0 0.6
ve3 r2b 0 0.65
bi1 0 r1a i = 3u * (temper + 273.15) / 300.15
bi2 0 r2a i = 3u * (temper + 273.15) / 300.15

.control
op
let ratio = (v(r2a) - v(r2b)) / (v(r1a) - v(r1b))
let err = abs(ratio / 9.75 - 1) * 100
let vr2a = v(r2a)
echo "ratio = $&ratio"
echo "vr2a = $&vr2a"
echo "ratio_err_pct = $&err"
.endc
.end
