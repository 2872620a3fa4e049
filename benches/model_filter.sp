* model, VREF node: the filter capacitor with the 2 pF load of the closed-loop benches, from a 1 kHz AC run
xf vref 0 bg_filter
cload vref 0 2p
vbias vref 0 dc 1.2 ac 1

.control
ac lin 1 1k 1k
let cap = abs(imag(i(vbias))) / (2 * pi * 1k)
print cap
echo "points = 1"
.endc
.end
