* model, pnp array: Q1 and Q2's eight at the core's current VT ln 8 / R1(T), Q3 at the same current made PTAT,
* and a second array at 1.1 times those currents for Q3's slope with current
* The command bench sets r1, r1_tc1 and r1_tc2 from the resistor array run.
.param scale = 1.1

xq e1 e2 e3 0 bg_qarray
bi1 0 e1 i = 8.617333e-5 * (temper + 273.15) * ln(8) / ({r1} * (1 + {r1_tc1} * (temper - 27) + {r1_tc2} * (temper - 27)^2))
bi2 0 e2 i = 8.617333e-5 * (temper + 273.15) * ln(8) / ({r1} * (1 + {r1_tc1} * (temper - 27) + {r1_tc2} * (temper - 27)^2))
bi3 0 e3 i = 8.617333e-5 * (temper + 273.15) * ln(8) / {r1}

xqs s1 s2 s3 0 bg_qarray
bs1 0 s1 i = {scale} * 8.617333e-5 * (temper + 273.15) * ln(8) / ({r1} * (1 + {r1_tc1} * (temper - 27) + {r1_tc2} * (temper - 27)^2))
bs2 0 s2 i = {scale} * 8.617333e-5 * (temper + 273.15) * ln(8) / ({r1} * (1 + {r1_tc1} * (temper - 27) + {r1_tc2} * (temper - 27)^2))
bs3 0 s3 i = {scale} * 8.617333e-5 * (temper + 273.15) * ln(8) / {r1}

.control
dc temp -40 125 15
set wr_singlescale
wrdata qarray.txt v(e1) v(e2) v(e3) v(s1) v(s2) v(s3)
let points = length(v(e1))
echo "points = $&points"
.endc
.end
