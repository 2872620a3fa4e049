* qarray: delta-VBE of Q2's 64 units against Q1's eight at equal PTAT emitter currents
xq e1 e2 e3 0 bg_qarray

* 3 uA a branch at 27 C, proportional to absolute temperature as in the core
bi1 0 e1 i = 3u * (temper + 273.15) / 300.15
bi2 0 e2 i = 3u * (temper + 273.15) / 300.15
bi3 0 e3 i = 3u * (temper + 273.15) / 300.15
bvt vt 0 v = 8.617333e-5 * (temper + 273.15)

* A second array with Q2 at 8 times Q1's current, so every unit runs at one density and VBE2 = VBE1 whatever
* the pnp's ideality and series resistance. One of Q2's units lost moves delta-VBE by only 0.8 %, but here by
* VT ln (64/63).
xqd d1 d2 d3 0 bg_qarray
bd1 0 d1 i = 3u * (temper + 273.15) / 300.15
bd2 0 d2 i = 8 * 3u * (temper + 273.15) / 300.15
bd3 0 d3 i = 3u * (temper + 273.15) / 300.15

.control
op
let dvbe = v(e1) - v(e2)
let ideal = v(vt) * ln(8)
let err = abs(dvbe / ideal - 1) * 100
let dvbe_mv = dvbe * 1e3
let vbe1 = v(e1)
let density = abs(exp((v(d2) - v(d1)) / v(vt)) - 1) * 100
echo "dvbe_mv = $&dvbe_mv"
echo "vbe1 = $&vbe1"
echo "dvbe_err_pct = $&err"
echo "density_err_pct = $&density"
.endc
.end
