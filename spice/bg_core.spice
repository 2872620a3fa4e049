* bandgap core: mirror, pnp array and resistor string

.subckt bg_core vdd vss vg a b vref iamp idac isense
xmirror vdd vg a b vref iamp idac isense bg_mirror
xq a e2 e3 vss bg_qarray
xr b e2 vref e3 vss bg_rarray
.ends bg_core
