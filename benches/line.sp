* line: VREF across the supply range at the corner's temperature
*
* The supply sits at the corner's value for 60 us and then steps from 1.62 to 1.98 V in ten levels of 40 mV,
* each held 60 us, and VREF is read at the end of each level. A DC sweep of the supply is not used: with the
* kit's pnps, Newton fails at every point of such a sweep in ngspice's HSPICE mode, and the fallback that
* follows once kept a point that is no solution (VREF at 0.75 V with P3 on, at code 0 and 125 C). A level is
* held 60 us because VREF still moves by up to 80 uV between 20 and 60 us after a step; at 60 us the levels
* agree with the converged points of the DC sweep within 10 uV (design notes, Supply sweep as a staircase).
.include $ROOT/spice/bg_core.spice
.include $ROOT/spice/bg_amp.spice
.include $ROOT/spice/bandgap_analog.spice
.include $ROOT/benches/include/closed_loop.sp

.param hold = 60u
.param lv0 = {1.62 - vdd}

* the corner's supply for the first 60 us, where the amplifier's input offset is read, then the ten levels
vsup vdd vstep {vdd}
vstep vstep 0 pwl(0 0 {hold} 0
+ {hold + 1u} {lv0}
+ {2 * hold}       {lv0}            {2 * hold + 1u}      {lv0 + 0.04}
+ {3 * hold}       {lv0 + 0.04}     {3 * hold + 1u}      {lv0 + 0.08}
+ {4 * hold}       {lv0 + 0.08}     {4 * hold + 1u}      {lv0 + 0.12}
+ {5 * hold}       {lv0 + 0.12}     {5 * hold + 1u}      {lv0 + 0.16}
+ {6 * hold}       {lv0 + 0.16}     {6 * hold + 1u}      {lv0 + 0.20}
+ {7 * hold}       {lv0 + 0.20}     {7 * hold + 1u}      {lv0 + 0.24}
+ {8 * hold}       {lv0 + 0.24}     {8 * hold + 1u}      {lv0 + 0.28}
+ {9 * hold}       {lv0 + 0.28}     {9 * hold + 1u}      {lv0 + 0.32}
+ {10 * hold}      {lv0 + 0.32}     {10 * hold + 1u}     {lv0 + 0.36})
vwire amp_sw amp_out 0

.control
tran 0.5u 660u
let offs = v(xdut.b) - v(xdut.a)

* amplifier's input offset in closed loop, at the corner's supply
meas tran ocorner find offs at=59.75u
let vos = ocorner * 1e6
echo "vos_uv = $&vos"

* the ten levels, each read 0.25 us before its end
let k = 0
let vmax = -1
let vmin = 10
repeat 10
  let tk = 60e-6 * (k + 2) - 0.25e-6   $ end of level k (hold = 60 us above)
  meas tran vk find v(vref) at=$&tk
  meas tran ok find offs at=$&tk
  if vk > vmax
    let vmax = vk
  end
  if vk < vmin
    let vmin = vk
  end
  if k = 0
    let ofirst = ok
  end
  let olast = ok
  let k = k + 1
end
let dv = (vmax - vmin) * 1e3
let shift = abs(olast - ofirst) * 1e6
echo "dvref_mv = $&dv"
echo "vos_shift_uv = $&shift"
.endc
.end
