* power-up stimulus: supply ramp of ramp through 1 ohm, a clock of clk_period through 50 ohm that stops after
* clk_cycles, reset released 2 us after the ramp and, where a deck sets rst_again, pulled low again for rst_len
* from then; 2 pF on VREF
.param ramp = 10u
.param rst_again = 1
.param rst_len = 1u
.param clk_cycles = 119
.param clk_period = 1u

vsup vsrc 0 pwl(0 0 {ramp} {vdd})
rsup vsrc vdd 1
vclk clksrc 0 pulse(0 {vdd} 1u 2n 2n {clk_period / 2 - 2n} {clk_period} {clk_cycles})
rclk clksrc clk 50
vrst rstsrc 0 pwl(0 0 {ramp + 2u} 0 {ramp + 2.002u} {vdd} {rst_again} {vdd} {rst_again + 2n} 0
+ {rst_again + rst_len} 0 {rst_again + rst_len + 2n} {vdd})
rrst rstsrc rst_n 50
cclk clk 0 5f
crst rst_n 0 5f
cload vref 0 2p
cvalid valid 0 5f
