* closed loop with the logic idle and trim held at code (16 is no correction)
* the deck defines vdd (the supply node) and names amp_out / amp_sw for its own loop break
.param code = 16
xdut vdd 0 vref amp_out amp_sw cmp trim_in0 trim_in1 trim_in2 trim_in3 trim_in4 lo lo lo lo lo lo lo
+ trim0 trim1 trim2 trim3 trim4 bandgap_analog
vlo lo 0 0

* code bits at the buffer inputs, LSB first
vt0 trim_in0 0 {vdd * (floor(code / 1) - 2 * floor(code / 2))}
vt1 trim_in1 0 {vdd * (floor(code / 2) - 2 * floor(code / 4))}
vt2 trim_in2 0 {vdd * (floor(code / 4) - 2 * floor(code / 8))}
vt3 trim_in3 0 {vdd * (floor(code / 8) - 2 * floor(code / 16))}
vt4 trim_in4 0 {vdd * floor(code / 16)}
cload vref 0 2p
