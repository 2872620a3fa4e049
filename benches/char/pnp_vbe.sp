* pnp_05v5 VBE against temperature at the PTAT branch current
.lib @PDK_ROOT@/sky130A/libs.tech/combined/sky130.lib.spice tt

* one unit at an eighth of the branch's PTAT 3 uA (27 C), since Q1 and Q3 are eight units each
.param ibranch = 3u
.param units = 8
bptat 0 e i = {ibranch / units} * (temper + 273.15) / 300.15
xq 0 0 e sky130_fd_pr__pnp_05v5_W3p40L3p40

.control
set wr_singlescale
dc temp -40 125 2.5
wrdata pnp_vbe.txt v(e)
.endc
.end
