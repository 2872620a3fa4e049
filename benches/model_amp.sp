* model, amplifier with its bias cell and trim DAC: the input difference that puts the output at VG, Cc in, park
* and eq off as in closed loop, at codes 8, 24 and 16 over temperature, then at code 16 50 mV either side of the
* supply at the corner's temperature
* The command bench sets the cubic coefficients over temperature (about 27 C) of VBE1 and of VG, and VG's slope
* with the supply, from the earlier runs.
.param code = 16
.include $ROOT/spice/bg_amp.spice

xbias vdd 0 iamp ivi icas vpark vflat bg_bias
xamp vdd 0 inp inn out iamp dacp dacn lo lo vpark lo bg_amp
xdac vdd 0 vflat ivi icas t0 t1 t2 t3 t4 dacp dacn lo cal_dac

vsup vdd0 0 {vdd}
vstep vdd vdd0 0
vlo lo 0 0

* code bits, LSB first
vt0 t0 0 {vdd * (floor(code / 1) - 2 * floor(code / 2))}
vt1 t1 0 {vdd * (floor(code / 2) - 2 * floor(code / 4))}
vt2 t2 0 {vdd * (floor(code / 4) - 2 * floor(code / 8))}
vt3 t3 0 {vdd * (floor(code / 8) - 2 * floor(code / 16))}
vt4 t4 0 {vdd * floor(code / 16)}

* the servo sets inp - inn so that the output sits at VG
binn inn 0 v = {vbe1_0} + {vbe1_1} * (temper - 27) + {vbe1_2} * (temper - 27)^2 + {vbe1_3} * (temper - 27)^3
bvg vgt 0 v = {vg_0} + {vg_1} * (temper - 27) + {vg_2} * (temper - 27)^2 + {vg_3} * (temper - 27)^3 + {vg_supply} * v(vdd, vdd0)
ediff inp inn out vgt -100

.control
set wr_singlescale
foreach c 8 24 16
  alterparam code = $c
  reset
  dc temp -40 125 15
  let d = v(inp) - v(inn)
  wrdata amp_code_$c d
end
dc vstep -50m 50m 50m
let d = v(inp) - v(inn)
wrdata amp_supply.txt d
let points = length(d)
echo "points = $&points"
.endc
.end
