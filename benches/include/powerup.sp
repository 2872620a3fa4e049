* power-up stimulus: 10 us supply ramp through 1 ohm, 1 MHz clock through 50 ohm that stops at 120 us,
* reset released at 12 us and, where a deck sets rst_again, pulsed low for 1 us from then; 2 pF on VREF
* no second reset unless the deck asks
.param rst_again = 1

vsup vsrc 0 pwl(0 0 10u {vdd})
rsup vsrc vdd 1
vclk clksrc 0 pulse(0 {vdd} 1u 2n 2n 498n 1u 119)
rclk clksrc clk 50
vrst rstsrc 0 pwl(0 0 12u 0 12.002u {vdd} {rst_again} {vdd} {rst_again + 2n} 0
+ {rst_again + 1u} 0 {rst_again + 1.002u} {vdd})
rrst rstsrc rst_n 50
cclk clk 0 5f
crst rst_n 0 5f
cload vref 0 2p
cvalid valid 0 5f
