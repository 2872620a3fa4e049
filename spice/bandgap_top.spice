* gatecal-bandgap top level: analog part, SAR logic and its buffers
* The deck supplies the model cal_sar_logic: d_cosim running the compiled rtl/cal_sar.sv in Icarus.

.subckt bandgap_top vdd vss vref clk rst_n valid trim0 trim1 trim2 trim3 trim4
xana vdd vss vref amp_out amp_out cmp
+ l_trim0 l_trim1 l_trim2 l_trim3 l_trim4 l_hold l_tie l_ccoff l_park l_compen l_compclk l_eq
+ trim0 trim1 trim2 trim3 trim4 bandgap_analog

* SAR: d_cosim gives the first node of a list to the leftmost bit, and the wrapper's vectors are ascending
ain [clk rst_n cmp] [d_clk d_rst_n d_cmp] sar_in
asar [d_clk d_rst_n d_cmp]
+ [d_trim0 d_trim1 d_trim2 d_trim3 d_trim4 d_hold d_tie d_ccoff d_park d_compen d_compclk d_valid d_eq]
+ null cal_sar_logic
aout [d_trim0 d_trim1 d_trim2 d_trim3 d_trim4 d_hold d_tie d_ccoff d_park d_compen d_compclk d_valid d_eq]
+ [l_trim0 l_trim1 l_trim2 l_trim3 l_trim4 l_hold l_tie l_ccoff l_park l_compen l_compclk l_valid l_eq] sar_out
xbvalid l_valid vss vss vdd vdd valid sky130_fd_sc_hd__buf_2

* one threshold: a band between in_low and in_high gives unknown inputs, and the SAR saw extra clock edges
.model sar_in adc_bridge in_low={0.5*vdd} in_high={0.5*vdd}
.model sar_out dac_bridge out_low=0 out_high={vdd} t_rise=1n t_fall=1n
.ends bandgap_top
