v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -300 0 0 0 {name=p1 lab=vdd}
C {iopin.sym} -300 40 0 0 {name=p2 lab=vss}
C {iopin.sym} -300 80 0 0 {name=p3 lab=vg}
C {iopin.sym} -300 120 0 0 {name=p4 lab=sense}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=Mref1
W=0.55
L=20
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 30 0 1 {name=l3 sig_type=std_logic lab=pu1}
C {lab_pin.sym} 20 0 0 1 {name=l4 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 0 100 0 0 {name=Mref2
W=0.55
L=20
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {lab_pin.sym} 20 70 0 1 {name=l5 sig_type=std_logic lab=pu1}
C {lab_pin.sym} -20 100 0 0 {name=l6 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 130 0 1 {name=l7 sig_type=std_logic lab=pu2}
C {lab_pin.sym} 20 100 0 1 {name=l8 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 0 200 0 0 {name=Mref3
W=0.55
L=20
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {lab_pin.sym} 20 170 0 1 {name=l9 sig_type=std_logic lab=pu2}
C {lab_pin.sym} -20 200 0 0 {name=l10 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 230 0 1 {name=l11 sig_type=std_logic lab=pu3}
C {lab_pin.sym} 20 200 0 1 {name=l12 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 0 300 0 0 {name=Mref4
W=0.55
L=20
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {lab_pin.sym} 20 270 0 1 {name=l13 sig_type=std_logic lab=pu3}
C {lab_pin.sym} -20 300 0 0 {name=l14 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 330 0 1 {name=l15 sig_type=std_logic lab=kick}
C {lab_pin.sym} 20 300 0 1 {name=l16 sig_type=std_logic lab=vdd}
T {Mref1-4: W 0.55 L 20 in series, gate at vss} 60 -80 0 0 0.2 0.2 {}
T {0.17 uA at tt (0.09 at ss_cold, 0.25 at ff_hot) is the trip reference} 60 -60 0 0 0.2 0.2 {}
T {and all of the block's own supply current once the core runs} 60 -40 0 0 0.2 0.2 {}
T {W 0.42 fails the ss model check, so 0.55} 60 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 500 0 0 {name=Mdiodea
W=1
L=4
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {lab_pin.sym} 320 470 0 1 {name=l17 sig_type=std_logic lab=sense}
C {lab_pin.sym} 280 500 0 0 {name=l18 sig_type=std_logic lab=sense}
C {lab_pin.sym} 320 530 0 1 {name=l19 sig_type=std_logic lab=vss}
C {lab_pin.sym} 320 500 0 1 {name=l20 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 500 500 0 0 {name=Mdiodeb
W=1
L=4
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {lab_pin.sym} 520 470 0 1 {name=l21 sig_type=std_logic lab=sense}
C {lab_pin.sym} 480 500 0 0 {name=l22 sig_type=std_logic lab=sense}
C {lab_pin.sym} 520 530 0 1 {name=l23 sig_type=std_logic lab=vss}
C {lab_pin.sym} 520 500 0 1 {name=l24 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 700 500 0 0 {name=Msensea
W=1
L=4
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {lab_pin.sym} 720 470 0 1 {name=l25 sig_type=std_logic lab=kick}
C {lab_pin.sym} 680 500 0 0 {name=l26 sig_type=std_logic lab=sense}
C {lab_pin.sym} 720 530 0 1 {name=l27 sig_type=std_logic lab=vss}
C {lab_pin.sym} 720 500 0 1 {name=l28 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 900 500 0 0 {name=Msenseb
W=1
L=4
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {lab_pin.sym} 920 470 0 1 {name=l29 sig_type=std_logic lab=kick}
C {lab_pin.sym} 880 500 0 0 {name=l30 sig_type=std_logic lab=sense}
C {lab_pin.sym} 920 530 0 1 {name=l31 sig_type=std_logic lab=vss}
C {lab_pin.sym} 920 500 0 1 {name=l32 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1100 500 0 0 {name=Msensec
W=1
L=4
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {lab_pin.sym} 1120 470 0 1 {name=l33 sig_type=std_logic lab=kick}
C {lab_pin.sym} 1080 500 0 0 {name=l34 sig_type=std_logic lab=sense}
C {lab_pin.sym} 1120 530 0 1 {name=l35 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1120 500 0 1 {name=l36 sig_type=std_logic lab=vss}
T {W 1 L 4 each: Msense sinks 3/2 of the sense current (1/8 of a branch) against the pull-up,} 300 580 0 0 0.2 0.2 {}
T {so kick falls once the core carries 15 to 27% of its nominal current} 300 600 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1300 400 0 0 {name=Mkicka
W=1
L=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {lab_pin.sym} 1320 370 0 1 {name=l37 sig_type=std_logic lab=vg}
C {lab_pin.sym} 1280 400 0 0 {name=l38 sig_type=std_logic lab=kick}
C {lab_pin.sym} 1320 430 0 1 {name=l39 sig_type=std_logic lab=kick_mid}
C {lab_pin.sym} 1320 400 0 1 {name=l40 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1300 500 0 0 {name=Mkickb
W=1
L=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {lab_pin.sym} 1320 470 0 1 {name=l41 sig_type=std_logic lab=kick_mid}
C {lab_pin.sym} 1280 500 0 0 {name=l42 sig_type=std_logic lab=kick}
C {lab_pin.sym} 1320 530 0 1 {name=l43 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1320 500 0 1 {name=l44 sig_type=std_logic lab=vss}
T {W 1 L 1 stacked pair: tens of uA when on,} 1360 360 0 0 0.2 0.2 {}
T {tens of pA into vg when off at ff_hot} 1360 380 0 0 0.2 0.2 {}
