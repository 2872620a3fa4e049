v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Mid-supply reference for cal_comp, on only while the SAR searches} 0 -420 0 0 0.3 0.3 {}
C {iopin.sym} 0 -340 0 0 {name=p1 lab=vdd}
C {iopin.sym} 0 -310 0 0 {name=p2 lab=vss}
C {ipin.sym} 0 -280 0 0 {name=p3 lab=en}
C {opin.sym} 0 -250 0 0 {name=p4 lab=mid}
C {sky130_fd_pr/res_high_po.sym} 200 -260 0 0 {name=R1 W=0.5 L=160 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 200 -290 0 0 {name=l1 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 200 -230 0 0 {name=l2 sig_type=std_logic lab=mid}
C {lab_pin.sym} 180 -260 0 0 {name=l3 sig_type=std_logic lab=vss}
T {100 kohm: 9 uA at tt} 230 -290 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 200 -140 0 0 {name=R2 W=0.5 L=160 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 200 -170 0 0 {name=l4 sig_type=std_logic lab=mid}
C {lab_pin.sym} 200 -110 0 0 {name=l5 sig_type=std_logic lab=foot}
C {lab_pin.sym} 180 -140 0 0 {name=l6 sig_type=std_logic lab=vss}
T {same unit as R1 for the ratio} 230 -170 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 180 -40 0 0 {name=M1 W=8 L=0.15 nf=2 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 200 -70 0 0 {name=l7 sig_type=std_logic lab=foot}
C {lab_pin.sym} 160 -40 0 0 {name=l8 sig_type=std_logic lab=en}
C {lab_pin.sym} 200 -10 0 0 {name=l9 sig_type=std_logic lab=vss}
C {lab_pin.sym} 200 -40 0 0 {name=l10 sig_type=std_logic lab=vss}
T {W 8: about 100 ohm, lifts mid by 0.5 mV} 230 -40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 420 -200 0 0 {name=M2 W=10 L=10 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 440 -230 0 0 {name=l11 sig_type=std_logic lab=vss}
C {lab_pin.sym} 400 -200 0 0 {name=l12 sig_type=std_logic lab=mid}
C {lab_pin.sym} 440 -170 0 0 {name=l13 sig_type=std_logic lab=vss}
C {lab_pin.sym} 440 -200 0 0 {name=l14 sig_type=std_logic lab=vss}
T {MOS capacitor, about 0.9 pF: holds mid against the comparator kickback (45 ns with 50 kohm)} 470 -190 0 0 0.2 0.2 {}
