v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Start-up that pulls VG down while the sensed core current is low} -300 -860 0 0 0.3 0.3 {}
T {Mref1..4: W 0.55 L 20 in series, gates at vss, a weak} 150 -640 0 0 0.2 0.2 {}
T {pull-up reference on kick, 0.09 to 0.28 uA over the corners.} 150 -615 0 0 0.2 0.2 {}
T {W 0.55 because W 0.42 fails the ss model check.} 150 -590 0 0 0.2 0.2 {}
T {Msense: six of Mdiode, six times the sense current,} -120 190 0 0 0.2 0.2 {}
T {so kick stays low with a 6x margin at ff_cold} -120 215 0 0 0.2 0.2 {}
T {(trip at 15 % of the running current or less)} -120 240 0 0 0.2 0.2 {}
T {Mdiode: W 1 L 4, input of the sense} 480 190 0 0 0.2 0.2 {}
T {mirror, fed by Psense} 480 215 0 0 0.2 0.2 {}
T {Mhyst, Mhsw: hysteresis, doubles the pull-down once the core} 700 190 0 0 0.2 0.2 {}
T {runs (run high), so a dip of the core current does not re-arm the kick} 700 215 0 0 0.2 0.2 {}
T {Minvp, Minvn: W 0.42 L 2, run is not kick.} 1040 -260 0 0 0.2 0.2 {}
T {Long L limits the crowbar current} 1040 -235 0 0 0.2 0.2 {}
T {while kick is mid-rail.} 1040 -210 0 0 0.2 0.2 {}
T {Mkick: W 1 L 20, a weak kick of about 10 uA, enough to pull} 1300 190 0 0 0.2 0.2 {}
T {VG against the park replica, gentle enough not to overshoot VREF} 1300 215 0 0 0.2 0.2 {}
C {iopin.sym} -300 -780 0 1 {name=p1 lab=vdd}
C {iopin.sym} -300 -740 0 1 {name=p2 lab=vss}
C {iopin.sym} 1370 -90 0 0 {name=p4 lab=vg}
C {iopin.sym} 440 130 0 0 {name=p3 lab=sense}
N 20 -630 70 -630 {}
N -20 -630 -50 -630 {}
N 20 -540 70 -540 {}
N -20 -540 -50 -540 {}
N 20 -450 70 -450 {}
N -20 -450 -50 -450 {}
N 20 -360 70 -360 {}
N -20 -360 -50 -360 {}
N 20 -660 20 -690 {}
N 20 -600 20 -570 {}
N 20 -510 20 -480 {}
N 20 -420 20 -390 {}
N -50 -630 -50 -540 {}
N -50 -540 -50 -450 {}
N -50 -450 -50 -360 {}
N -50 -360 -50 -330 {}
N 20 -330 20 -300 {}
N 280 0 230 0 {}
N 480 0 530 0 {}
N 720 0 770 0 {}
N 280 30 280 60 {}
N 480 30 480 60 {}
N 720 30 720 60 {}
N 320 0 440 0 {}
N 370 0 370 -60 {}
N 370 -60 480 -60 {}
N 480 -30 480 -60 {}
N 480 -60 640 -60 {}
N 640 -60 640 0 {}
N 640 0 680 0 {}
N 400 0 400 130 {}
N 400 130 440 130 {}
N 280 -30 280 -300 {}
N 720 -110 670 -110 {}
N 720 -30 720 -80 {}
N 720 -140 720 -300 {}
N 940 -170 890 -170 {}
N 940 -50 890 -50 {}
N 940 -200 940 -230 {}
N 940 -20 940 10 {}
N 940 -140 940 -110 {}
N 940 -110 940 -80 {}
N 940 -110 760 -110 {}
N 980 -170 1010 -170 {}
N 1010 -170 1010 -50 {}
N 1010 -50 980 -50 {}
N 1010 -300 1010 -170 {}
N 1320 0 1370 0 {}
N 1320 30 1320 60 {}
N 1250 -300 1250 0 {}
N 1250 0 1280 0 {}
N 1320 -30 1320 -90 {}
N 1320 -90 1370 -90 {}
N 20 -300 280 -300 {}
N 280 -300 720 -300 {}
N 720 -300 1010 -300 {}
N 1010 -300 1250 -300 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -630 0 0 {name=Mref1 W=0.55 L=20 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/pfet_01v8.sym} 0 -540 0 0 {name=Mref2 W=0.55 L=20 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/pfet_01v8.sym} 0 -450 0 0 {name=Mref3 W=0.55 L=20 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/pfet_01v8.sym} 0 -360 0 0 {name=Mref4 W=0.55 L=20 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet_01v8.sym} 300 0 0 1 {name=Msense[5:0] W=1 L=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet_01v8.sym} 460 0 0 0 {name=Mdiode W=1 L=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet_01v8.sym} 700 0 0 0 {name=Mhyst[5:0] W=1 L=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet_01v8.sym} 740 -110 0 1 {name=Mhsw W=1 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/pfet_01v8.sym} 960 -170 0 1 {name=Minvp W=0.42 L=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet_01v8.sym} 960 -50 0 1 {name=Minvn W=0.42 L=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet_01v8.sym} 1300 0 0 0 {name=Mkick W=1 L=20.0 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 70 -630 0 1 {name=l1 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 70 -540 0 1 {name=l2 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 70 -450 0 1 {name=l3 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 70 -360 0 1 {name=l4 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 -690 0 0 {name=l5 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -50 -330 0 0 {name=l6 sig_type=std_logic lab=vss}
C {lab_pin.sym} 230 0 0 0 {name=l7 sig_type=std_logic lab=vss}
C {lab_pin.sym} 530 0 0 1 {name=l8 sig_type=std_logic lab=vss}
C {lab_pin.sym} 770 0 0 1 {name=l9 sig_type=std_logic lab=vss}
C {lab_pin.sym} 280 60 0 0 {name=l10 sig_type=std_logic lab=vss}
C {lab_pin.sym} 480 60 0 1 {name=l11 sig_type=std_logic lab=vss}
C {lab_pin.sym} 720 60 0 1 {name=l12 sig_type=std_logic lab=vss}
C {lab_pin.sym} 670 -110 0 0 {name=l13 sig_type=std_logic lab=vss}
C {lab_wire.sym} 720 -55 0 1 {name=l14 sig_type=std_logic lab=hyst}
C {lab_pin.sym} 890 -170 0 0 {name=l15 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 890 -50 0 0 {name=l16 sig_type=std_logic lab=vss}
C {lab_pin.sym} 940 -230 0 1 {name=l17 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 940 10 0 1 {name=l18 sig_type=std_logic lab=vss}
C {lab_wire.sym} 850 -110 0 1 {name=l19 sig_type=std_logic lab=run}
C {lab_pin.sym} 1370 0 0 1 {name=l20 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1320 60 0 1 {name=l21 sig_type=std_logic lab=vss}
C {lab_wire.sym} 160 -300 0 1 {name=l22 sig_type=std_logic lab=kick}
