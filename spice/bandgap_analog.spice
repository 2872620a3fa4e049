* gatecal-bandgap: analog part of the top level, with the control buffers
* amp_out and amp_sw are one net in bandgap_top; benches break the loop between them

.subckt bandgap_analog vdd vss vref amp_out amp_sw cmp
+ trim_in0 trim_in1 trim_in2 trim_in3 trim_in4 hold_in tie_in ccoff_in park_in compen_in compclk_in eq_in
+ trim0 trim1 trim2 trim3 trim4

* core, start-up and the bias that does not come from VG
xcore vdd vss vg a b vref isense bg_core
xstart vdd vss vg isense bg_startup
xbias vdd vss iamp ivi icas vpark vflat bg_bias

* error amplifier and trim DAC
xamp vdd vss inp_amp a amp_out iamp dacp dacn ccoff park vpark eq bg_amp
xdac vdd vss vflat ivi icas trim0 trim1 trim2 trim3 trim4 dacp dacn ccoff cal_dac

* calibration switches, divider and comparator
xsw vdd vss a b inp_amp amp_sw vg tie hold cal_switch
xdiv vdd vss compen mid cal_div
xcomp vdd vss amp_out mid compclk compen cmp cal_comp

* control buffers: every logic line reaches its switch through a kit buffer
xbt0 trim_in0 vss vss vdd vdd trim0 sky130_fd_sc_hd__buf_2
xbt1 trim_in1 vss vss vdd vdd trim1 sky130_fd_sc_hd__buf_2
xbt2 trim_in2 vss vss vdd vdd trim2 sky130_fd_sc_hd__buf_2
xbt3 trim_in3 vss vss vdd vdd trim3 sky130_fd_sc_hd__buf_2
xbt4 trim_in4 vss vss vdd vdd trim4 sky130_fd_sc_hd__buf_2
xbhold hold_in vss vss vdd vdd hold sky130_fd_sc_hd__buf_2
xbtie tie_in vss vss vdd vdd tie sky130_fd_sc_hd__buf_2
xbcc ccoff_in vss vss vdd vdd ccoff sky130_fd_sc_hd__buf_2
xbpark park_in vss vss vdd vdd park sky130_fd_sc_hd__buf_2
xben compen_in vss vss vdd vdd compen sky130_fd_sc_hd__buf_2
xbclk compclk_in vss vss vdd vdd compclk sky130_fd_sc_hd__buf_2
xbeq eq_in vss vss vdd vdd eq sky130_fd_sc_hd__buf_2

* wire estimates on the long nets
cw_vg vg vss 30f
cw_vref vref vss 20f
cw_out amp_out vss 15f
cw_a a vss 15f
cw_b b vss 15f
cw_inp inp_amp vss 10f
cw_mid mid vss 10f
.ends bandgap_analog
