* startup: bandgap_top from a 10 us supply ramp with the SAR acting
.include $ROOT/spice/bg_core.spice
.include $ROOT/spice/bg_amp.spice
.include $ROOT/spice/bandgap_analog.spice
.include $ROOT/spice/bandgap_top.spice
.model cal_sar_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/sim/cal_sar.vvp"]

.include $ROOT/benches/include/powerup.sp
xtop vdd 0 vref clk rst_n valid trim0 trim1 trim2 trim3 trim4 bandgap_top

.save v(vref) v(valid) v(trim0) v(trim1) v(trim2) v(trim3) v(trim4) i(vsup) v(vdd)
.control
* The print step is also ngspice's largest time step. 250 ns takes about half the time of 20 ns, with the
* same codes and VREF within 2 uV (design notes, section "CI time").
tran 250n 180u
meas tran vref_end avg v(vref) from=170u to=180u
meas tran iavg avg i(vsup) from=160u to=180u
let valid_share = v(valid) / (v(vdd) + 1e-3)
meas tran tvalid when valid_share=0.5 rise=1
let band = 0.005 * vref_end
let err = abs(v(vref) - vref_end) - band
let tlast = maximum(time * (err gt 0))
let tset = tlast
if tvalid gt tlast
  let tset = tvalid
end
let t_settle = tset * 1e6
let idd = -iavg * 1e6
meas tran vref_at_valid find v(vref) at=tvalid
let valid_err = abs(vref_at_valid - vref_end) * 1e3
meas tran c0 find v(trim0) at=175u
meas tran c1 find v(trim1) at=175u
meas tran c2 find v(trim2) at=175u
meas tran c3 find v(trim3) at=175u
meas tran c4 find v(trim4) at=175u
meas tran vdd_end find v(vdd) at=175u
let half = 0.5 * vdd_end
let code = (c0 gt half) + 2 * (c1 gt half) + 4 * (c2 gt half) + 8 * (c3 gt half) + 16 * (c4 gt half)
* waveforms for the datasheet plot (make demo)
set wr_singlescale
wrdata powerup.txt v(vdd) v(vref) v(valid) v(trim0) v(trim1) v(trim2) v(trim3) v(trim4)
echo "vref = $&vref_end"
echo "t_settle_us = $&t_settle"
echo "idd_ua = $&idd"
echo "code = $&code"
echo "valid_error_mv = $&valid_err"
.endc
.end
