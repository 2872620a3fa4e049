# cal_sar beside the bandgap's analog blocks, clocked at 1 MHz by the microcontroller
current_design cal_sar

# The calibration must hold on a clock 10 % fast, so the timing is closed at 900 ns.
create_clock -name clk -period 900 [get_ports clk]
set_clock_uncertainty -setup 1.0 [get_clocks clk]
set_clock_uncertainty -hold 0.1 [get_clocks clk]

# 5% derate
set_timing_derate -early 0.95
set_timing_derate -late 1.05

set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [get_ports {rst_n cmp}]
set_load 0.01 [all_outputs]

# cmp moves only after comp_clk rises, and is sampled one edge later. We budget 300 ns for comp_clk's kit
# buffer, the StrongARM decision and the set-reset latch. The earliest change is two gate delays after the edge.
set_input_delay -clock clk -max 300 [get_ports cmp]
set_input_delay -clock clk -min 2 [get_ports cmp]

# rst_n comes from the microcontroller's reset synchronizer, on the same clock, across the die
set_input_delay -clock clk -max 100 [get_ports rst_n]
set_input_delay -clock clk -min 2 [get_ports rst_n]

# The controls drive the analog switches through kit buffers, and the search counts its settling in whole
# cycles from the edge. We hold each control to the first 250 ns of its cycle.
set analog_controls [get_ports {trim[*] hold tie cc_off park comp_en comp_clk eq}]
set_output_delay -clock clk -max 650 $analog_controls
set_output_delay -clock clk -min 0 $analog_controls

# valid is read by the microcontroller's flops on the next edge, after 200 ns of wire and setup budget
set_output_delay -clock clk -max 200 [get_ports valid]
set_output_delay -clock clk -min 0 [get_ports valid]
