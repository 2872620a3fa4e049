* model, mirror: P3's current against P2's with the drains at the core's voltages, over temperature, then 50 mV
* either side of the supply at the corner's temperature
* The command bench sets the cubic coefficients over temperature (about 27 C) of VBE1, of the core current and of
* a first estimate of VREF.
xm vdd vg a b vref isense bg_mirror

vsup vdd0 0 {vdd}
vstep vdd vdd0 0
visense isense 0 0

* b carries the core current, and a servo on VG holds it at a's voltage, as the loop does
bvbe1 a 0 v = {vbe1_0} + {vbe1_1} * (temper - 27) + {vbe1_2} * (temper - 27)^2 + {vbe1_3} * (temper - 27)^3
bsink b 0 i = {i2_0} + {i2_1} * (temper - 27) + {i2_2} * (temper - 27)^2 + {i2_3} * (temper - 27)^3
bi2 i2 0 v = {i2_0} + {i2_1} * (temper - 27) + {i2_2} * (temper - 27)^2 + {i2_3} * (temper - 27)^3
evg vg 0 b a 1e4
bvref vrefest 0 v = {vref_0} + {vref_1} * (temper - 27) + {vref_2} * (temper - 27)^2 + {vref_3} * (temper - 27)^3
vr vref vrefest 0

.control
set wr_singlescale
dc temp -40 125 15
let mirror = i(vr) / v(i2)
wrdata mirror.txt mirror v(vg)
dc vstep -50m 50m 50m
let mirror = i(vr) / v(i2)
wrdata mirror_supply.txt mirror v(vg)
let points = length(mirror)
echo "points = $&points"
.endc
.end
