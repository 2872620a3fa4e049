* pair: input offset of the lvt pair at its operating point, 0.28 uA a device
xp inp inn d1 d2 tail 0 amp_pair

vsup vdd 0 {vdd}
vd1 vdd d1 0
vd2 vdd d2 0
vinp inp 0 0.6
vinn inn 0 0.6
itail tail 0 1.12u

.control
op
let vtail = v(tail)
let id1 = i(vd1) * 1e6
echo "vtail = $&vtail"
echo "id1_ua = $&id1"

* inn where both drains carry the same current
dc vinn 0.57 0.63 0.1m
let diff = i(vd1) - i(vd2)
meas dc vbal find v(inn) when diff=0
let vos = abs(vbal - 0.6) * 1e3
let slope = deriv(diff)
meas dc gm find slope when diff=0
let gm_us = abs(gm) * 1e6
echo "gm_us = $&gm_us"
echo "vos_mv = $&vos"
.endc
.end
