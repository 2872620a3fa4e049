* pnp_05v5 VBE against temperature at the PTAT branch current
.lib @PDK_ROOT@/sky130A/libs.tech/combined/sky130.lib.spice tt

* 3 uA at 27 C, proportional to absolute temperature, as the core branch carries
.param ibranch = 3u
bptat 0 e i = {ibranch} * (temper + 273.15) / 300.15
xq 0 0 e sky130_fd_pr__pnp_05v5_W3p40L3p40

.control
set wr_singlescale
dc temp -40 125 2.5
wrdata pnp_vbe.txt v(e)
.endc
.end
