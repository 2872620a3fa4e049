v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -60 -160 0 0 {name=p1 lab=inp}
C {ipin.sym} 1180 -160 0 1 {name=p2 lab=inn}
C {iopin.sym} 280 -100 0 0 {name=p3 lab=d1}
C {iopin.sym} 880 -100 0 0 {name=p4 lab=d2}
C {iopin.sym} 580 200 0 0 {name=p5 lab=tail}
C {iopin.sym} -100 260 0 0 {name=p6 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 100 0 0 0 {name=M1A W=40 L=2 nf=2 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 420 0 0 1 {name=M1B W=40 L=2 nf=2 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 700 0 0 0 {name=M2A W=40 L=2 nf=2 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1020 0 0 1 {name=M2B W=40 L=2 nf=2 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -240 0 0 0 {name=MD[1:0] W=40 L=2 nf=2 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
N 40 -160 480 -160 {lab=inp}
N 40 -160 40 0 {lab=inp}
N 40 0 80 0 {lab=inp}
N 480 -160 480 0 {lab=inp}
N 440 0 480 0 {lab=inp}
N 120 -30 120 -60 {lab=d1}
N 400 -30 400 -60 {lab=d1}
N 120 -60 260 -60 {lab=d1}
N 260 -60 400 -60 {lab=d1}
N 260 -60 260 -100 {lab=d1}
N 260 -100 280 -100 {lab=d1}
N 120 30 120 80 {lab=tail}
N 400 30 400 80 {lab=tail}
N 120 80 260 80 {lab=tail}
N 260 80 400 80 {lab=tail}
N 260 80 260 140 {lab=tail}
N 120 0 150 0 {lab=vss}
N 370 0 400 0 {lab=vss}
N 640 -160 1080 -160 {lab=inn}
N 640 -160 640 0 {lab=inn}
N 640 0 680 0 {lab=inn}
N 1080 -160 1080 0 {lab=inn}
N 1040 0 1080 0 {lab=inn}
N 720 -30 720 -60 {lab=d2}
N 1000 -30 1000 -60 {lab=d2}
N 720 -60 860 -60 {lab=d2}
N 860 -60 1000 -60 {lab=d2}
N 860 -60 860 -100 {lab=d2}
N 860 -100 880 -100 {lab=d2}
N 720 30 720 80 {lab=tail}
N 1000 30 1000 80 {lab=tail}
N 720 80 860 80 {lab=tail}
N 860 80 1000 80 {lab=tail}
N 860 80 860 140 {lab=tail}
N 720 0 750 0 {lab=vss}
N 970 0 1000 0 {lab=vss}
N -60 -160 40 -160 {lab=inp}
N 1080 -160 1180 -160 {lab=inn}
N 260 140 560 140 {lab=tail}
N 560 140 860 140 {lab=tail}
N 560 140 560 200 {lab=tail}
N 560 200 580 200 {lab=tail}
N -220 -30 -220 0 {lab=vss}
N -220 0 -220 30 {lab=vss}
N -220 30 -220 260 {lab=vss}
N -260 0 -280 0 {lab=vss}
N -280 0 -280 260 {lab=vss}
N -280 260 -220 260 {lab=vss}
N -220 260 -100 260 {lab=vss}
C {lab_pin.sym} 150 0 0 1 {name=l1 sig_type=std_logic lab=vss}
C {lab_pin.sym} 370 0 0 0 {name=l2 sig_type=std_logic lab=vss}
C {lab_pin.sym} 750 0 0 1 {name=l3 sig_type=std_logic lab=vss}
C {lab_pin.sym} 970 0 0 0 {name=l4 sig_type=std_logic lab=vss}
T {M1A, M1B: L 2 halves the gds of L 1, so a difference between the drains, which} 0 -360 0 0 0.25 0.25 {}
T {follow VDD through the PMOS load, makes half the offset. L 3 and 4 cost the trim step its flatness} 0 -330 0 0 0.25 0.25 {}
T {W/L of 40 a side keeps the pair in weak inversion, so gm and the trim step stay flat} 0 -300 0 0 0.25 0.25 {}
T {Two halves of 80 um2, 160 um2 a side, so sigma of dVT is 0.5 mV} 0 -270 0 0 0.25 0.25 {}
T {M2A, M2B: the same} 660 -230 0 0 0.25 0.25 {}
T {MD: dummies at both ends of the row} -340 300 0 0 0.25 0.25 {}
T {Layout order: MD M1A M2A M2B M1B MD} -340 330 0 0 0.25 0.25 {}
