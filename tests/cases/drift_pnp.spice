* drift test: the head of the kit's pnp_05v5_W3p40L3p40 subcircuit, cut short
.subckt  sky130_fd_pr__pnp_05v5_W3p40L3p40 c b e mult=1

+
+ 
.param  dkispp5x = 1.0046e+00
+ dkbfpp5x = 1.1288e+00
+ dknfpp5x = 1.0009e+00
+ dkisepp5x = 0.745
+ mm_bf = {0.45*sw_mm_sky130_fd_pr__pnp_05v5_W0p68L0p68_bf*mismatch_factor*MC_MM_SWITCH*AGAUSS(0,1.0,1)/sqrt(mult)}
+ mm_is = {0.13*sw_mm_sky130_fd_pr__pnp_05v5_W0p68L0p68_is*mismatch_factor*MC_MM_SWITCH*AGAUSS(0,1.0,1)/sqrt(mult)}


Qsky130_fd_pr__pnp_05v5_W3p40L3p40 c b e c sky130_fd_pr__pnp_05v5_W0p68L0p68par5x_model 



.model sky130_fd_pr__pnp_05v5_W0p68L0p68par5x_model pnp level = 1
+ is = '7.1190e-018*dkispp5x / sw_func_rdp*(1+mm_is)'
.ends sky130_fd_pr__pnp_05v5_W3p40L3p40
