* model, resistor array: R1 and R2 over temperature at 3 uA (27 C), strings at the core's voltages
xr r1a r1b r2a r2b 0 bg_rarray

ve2 r1b 0 0.6
ve3 r2b 0 0.65
bi1 0 r1a i = 3u * (temper + 273.15) / 300.15
bi2 0 r2a i = 3u * (temper + 273.15) / 300.15
bvt itest 0 v = 3u * (temper + 273.15) / 300.15

.control
dc temp -40 125 15
let r1 = (v(r1a) - v(r1b)) / v(itest)
let r2 = (v(r2a) - v(r2b)) / v(itest)
set wr_singlescale
wrdata rarray.txt r1 r2
let points = length(r1)
echo "points = $&points"
.endc
.end
