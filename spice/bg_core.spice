* bandgap core: mirror, pnp array, resistor string and VREF filter

.subckt bg_core vdd vss vg a b vref isense
xmirror vdd vg a b vref isense bg_mirror
xq a e2 e3 vss bg_qarray
xr b e2 vref e3 vss bg_rarray
xfilt vref vss bg_filter
.ends bg_core
