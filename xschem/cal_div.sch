v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Mid-supply reference for cal_comp, on only while the SAR searches} 0 -660 0 0 0.3 0.3 {}
T {100 kohm: 9 uA at tt} 420 -500 0 0 0.2 0.2 {}
T {same unit as R1 for the ratio} 420 -370 0 0 0.2 0.2 {}
T {W 8: about 100 ohm, lifts mid by 0.5 mV} 420 -280 0 0 0.2 0.2 {}
T {MOS capacitor, about 0.9 pF: holds mid against} 680 -230 0 0 0.2 0.2 {}
T {the comparator kickback (45 ns with 50 kohm)} 680 -210 0 0 0.2 0.2 {}
C {iopin.sym} 0 -600 0 0 {name=p1 lab=vdd}
C {iopin.sym} 0 -570 0 0 {name=p2 lab=vss}
C {ipin.sym} 180 -270 0 0 {name=p3 lab=en}
C {opin.sym} 900 -420 0 0 {name=p4 lab=mid}
N 300 -540 300 -510 {}
N 280 -480 250 -480 {}
N 300 -450 300 -420 {}
N 300 -420 300 -390 {}
N 280 -360 250 -360 {}
N 300 -330 300 -300 {}
N 260 -270 180 -270 {}
N 300 -240 300 -210 {}
N 300 -270 330 -270 {}
N 300 -420 700 -420 {}
N 700 -420 900 -420 {}
N 700 -420 700 -330 {}
N 740 -360 740 -380 {}
N 740 -300 740 -270 {}
N 740 -330 770 -330 {}
C {sky130_fd_pr/res_high_po.sym} 300 -480 0 0 {name=R1 W=0.5 L=160 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 300 -540 0 0 {name=l1 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 250 -480 0 0 {name=l2 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 300 -360 0 0 {name=R2 W=0.5 L=160 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 250 -360 0 0 {name=l3 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 280 -270 0 0 {name=M1 W=8 L=0.15 nf=2 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 300 -210 0 0 {name=l4 sig_type=std_logic lab=vss}
C {lab_pin.sym} 330 -270 0 1 {name=l5 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 720 -330 0 0 {name=M2 W=10 L=10 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 740 -380 0 1 {name=l6 sig_type=std_logic lab=vss}
C {lab_pin.sym} 740 -270 0 0 {name=l7 sig_type=std_logic lab=vss}
C {lab_pin.sym} 770 -330 0 1 {name=l8 sig_type=std_logic lab=vss}
