* qarray: delta-VBE of Q2's eight units against Q1 at equal PTAT emitter currents
xq e1 e2 e3 0 bg_qarray

* 3 uA a branch at 27 C, proportional to absolute temperature as in the core
bi1 0 e1 i = 3u * (temper + 273.15) / 300.15
bi2 0 e2 i = 3u * (temper + 273.15) / 300.15
bi3 0 e3 i = 3u * (temper + 273.15) / 300.15
bvt vt 0 v = 8.617333e-5 * (temper + 273.15)

.control
op
let dvbe = v(e1) - v(e2)
let ideal = v(vt) * ln(8)
let err = abs(dvbe / ideal - 1) * 100
let dvbe_mv = dvbe * 1e3
let vbe1 = v(e1)
echo "dvbe_mv = $&dvbe_mv"
echo "vbe1 = $&vbe1"
echo "dvbe_err_pct = $&err"
.endc
.end
