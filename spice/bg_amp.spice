* Bandgap error amplifier. The trim DAC connects to dacp and dacn at the top level.

.subckt bg_amp vdd vss inp inn out ibias dacp dacn ccoff park vpark eq
xpair inp inn d1 d2 tail vss amp_pair
xstage vdd vss d1 d2 tail out ibias dacp dacn ccoff park vpark eq amp_stage
.ends bg_amp
