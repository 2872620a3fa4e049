* dip: supply dip to vdip with VALID high, after a calibrated power-up
* The dip source sits in series after powerup.sp's 1 ohm, so the part (vdd_ic) keeps that source impedance.
.param vdip = 1.3
.param t_dip = 110u
.param t_edge = 1u
.param t_low = 10u
.include $ROOT/spice/bg_core.spice
.include $ROOT/spice/bg_amp.spice
.include $ROOT/spice/bandgap_analog.spice
.include $ROOT/spice/bandgap_top.spice
.model cal_sar_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/sim/cal_sar.vvp"]

.include $ROOT/benches/include/powerup.sp

* the SAR does nothing after VALID (91 us), so the clock stops 6 cycles later (97 us), before the dip at any
* clock period from 0.9 to 1.1 us
.param clk_cycles = 96
vsag vdd vdd_ic pwl(0 0 {t_dip} 0 {t_dip + t_edge} {vdd - vdip} {t_dip + t_edge + t_low} {vdd - vdip}
+ {t_dip + 2 * t_edge + t_low} 0)
xtop vdd_ic 0 vref clk rst_n valid trim0 trim1 trim2 trim3 trim4 bandgap_top

.csparam t_fall = {t_dip}
.csparam t_lowend = {t_dip + t_edge + t_low}
.csparam t_back = {t_dip + 2 * t_edge + t_low}
.csparam t_pre = {t_dip - 5u}
.csparam t_end = {t_dip + 2 * t_edge + t_low + 33u}
.save v(vref) v(valid) v(vdd_ic)
.control
tran 20n $&t_end
* VREF before the dip, and its extremes from the start of the dip to the end of the run
meas tran vref_pre avg v(vref) from=t_pre to=t_fall
meas tran vref_lo min v(vref) from=t_fall to=t_end
meas tran vref_hi max v(vref) from=t_fall to=t_end
meas tran vdd_low find v(vdd_ic) at=t_lowend
* the largest fall and the largest rise, each 0 where VREF never went that way
let low = (vref_pre - vref_lo) * 1e3
let high = (vref_hi - vref_pre) * 1e3
if low lt 0
  let low = 0
end
if high lt 0
  let high = 0
end
let excursion = low
if high gt low
  let excursion = high
end
* the last time VREF is outside 0.5 % of vref_pre; the run must end well after it
let err = (abs(v(vref) - vref_pre) - 0.005 * vref_pre) * (time ge t_fall)
let t_last = maximum(time * (err gt 0))
let t_rec = t_last - t_back
if t_rec lt 0
  let t_rec = 0
end
let rec = t_rec * 1e6
let rec_margin = (t_end - t_last) * 1e6
* VALID held: above half the part's own supply everywhere from the start of the dip to the end of the run
let valid_share = v(valid) / (v(vdd_ic) + 1e-3)
meas tran valid_share_min min valid_share from=t_fall to=t_end
let held = valid_share_min gt 0.5
echo "vref_pre = $&vref_pre"
echo "vdd_low = $&vdd_low"
echo "dip_low_mv = $&low"
echo "dip_overshoot_mv = $&high"
echo "dip_excursion_mv = $&excursion"
echo "valid_held = $&held"
* a recovery that lands within 5 us of the end was cut off by the run: no figure, and the row reads not measured
if rec_margin gt 5
  echo "dip_recover_us = $&rec"
else
  echo "dip_recover_us: VREF still outside 0.5 % at $&t_last s, run ends at $&t_end s"
end
.endc
.end
