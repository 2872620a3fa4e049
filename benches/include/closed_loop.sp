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

* Newton iterations a DC sweep point may take. With the pnps at 8, 64 and 8 units the default of 50 ran out at
* some temperatures and codes, and ngspice then kept a point that is no solution (VREF at 0.26 V with P3 on).
.option itl2=500

* The junctions' shunt conductance. With ngspice's 1e-12 S the operating-point search at 95 C and code 4 fell through
* to the transient below and kept a point 38 mV off, and the next points followed it; at 1e-14 S the same sweep
* needs no transient and agrees within 2 uV with the same points reached from 125 C down. 1e-14 S across a junction
* at 0.7 V is 7 fA.
.option gmin=1e-14

* When Newton, gmin stepping and source stepping all fail at a point, ngspice's last resort is an operating
* point found by a transient, 10 us long by default. This loop and its 30 pF filter have not settled by then, and
* the point kept was no solution (VREF at 0.75 V at 125 C, one tccal sample and one line run). 500 us settles it:
* the same point read 1.2432973 V after 200 us and 1.2432968 V after 1 ms.
.control
optran 1 1 1 100n 500u 0
.endc
