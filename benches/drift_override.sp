* drift study: a cell's own MC_MM_SWITCH against the header's, on diode-connected nfet_01v8 of W 1 L 1
* own_on and own_off fix their switch, plain follows the header
.subckt own_on d MC_MM_SWITCH=1
xm d d 0 0 sky130_fd_pr__nfet_01v8 L=1 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=1 m=1
.ends
.subckt own_off d MC_MM_SWITCH=0
xm d d 0 0 sky130_fd_pr__nfet_01v8 L=1 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=1 m=1
.ends
.subckt plain d
xm d d 0 0 sky130_fd_pr__nfet_01v8 L=1 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=1 m=1
.ends

ion0 0 on0 1u
xon0 on0 own_on
ioff0 0 off0 1u
xoff0 off0 own_off
ion1 0 on1 1u
xon1 on1 own_on
ioff1 0 off1 1u
xoff1 off1 own_off
ion2 0 on2 1u
xon2 on2 own_on
ioff2 0 off2 1u
xoff2 off2 own_off
ion3 0 on3 1u
xon3 on3 own_on
ioff3 0 off3 1u
xoff3 off3 own_off
ion4 0 on4 1u
xon4 on4 own_on
ioff4 0 off4 1u
xoff4 off4 own_off
ion5 0 on5 1u
xon5 on5 own_on
ioff5 0 off5 1u
xoff5 off5 own_off
ion6 0 on6 1u
xon6 on6 own_on
ioff6 0 off6 1u
xoff6 off6 own_off
ion7 0 on7 1u
xon7 on7 own_on
ioff7 0 off7 1u
xoff7 off7 own_off
ion8 0 on8 1u
xon8 on8 own_on
ioff8 0 off8 1u
xoff8 off8 own_off
ion9 0 on9 1u
xon9 on9 own_on
ioff9 0 off9 1u
xoff9 off9 own_off
ion10 0 on10 1u
xon10 on10 own_on
ioff10 0 off10 1u
xoff10 off10 own_off
ion11 0 on11 1u
xon11 on11 own_on
ioff11 0 off11 1u
xoff11 off11 own_off
iplain 0 free 1u
xplain free plain

.control
op
let on0 = v(on0)
echo "on0 = $&on0"
let off0 = v(off0)
echo "off0 = $&off0"
let on1 = v(on1)
echo "on1 = $&on1"
let off1 = v(off1)
echo "off1 = $&off1"
let on2 = v(on2)
echo "on2 = $&on2"
let off2 = v(off2)
echo "off2 = $&off2"
let on3 = v(on3)
echo "on3 = $&on3"
let off3 = v(off3)
echo "off3 = $&off3"
let on4 = v(on4)
echo "on4 = $&on4"
let off4 = v(off4)
echo "off4 = $&off4"
let on5 = v(on5)
echo "on5 = $&on5"
let off5 = v(off5)
echo "off5 = $&off5"
let on6 = v(on6)
echo "on6 = $&on6"
let off6 = v(off6)
echo "off6 = $&off6"
let on7 = v(on7)
echo "on7 = $&on7"
let off7 = v(off7)
echo "off7 = $&off7"
let on8 = v(on8)
echo "on8 = $&on8"
let off8 = v(off8)
echo "off8 = $&off8"
let on9 = v(on9)
echo "on9 = $&on9"
let off9 = v(off9)
echo "off9 = $&off9"
let on10 = v(on10)
echo "on10 = $&on10"
let off10 = v(off10)
echo "off10 = $&off10"
let on11 = v(on11)
echo "on11 = $&on11"
let off11 = v(off11)
echo "off11 = $&off11"
let plain = v(free)
echo "plain = $&plain"
.endc
.end
