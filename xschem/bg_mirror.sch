v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Core current mirror with the start-up sense copy} 40 -400 0 0 0.3 0.3 {}
T {P1, P2, P3: four units of W 7.5 L 18.5 a branch, 555 um2 and gm/ID about 8,} 40 -320 0 0 0.2 0.2 {}
T {for 0.2 % current matching. P3 keeps 0.35 to 0.39 V of VDS at 1.62 V.} 40 -295 0 0 0.2 0.2 {}
T {RDa, RDb: W 1 L 550, about one R2.} 500 110 0 0 0.2 0.2 {}
T {P1 and P2 then see the VDS of P3,} 500 135 0 0 0.2 0.2 {}
T {so channel-length modulation drops} 500 160 0 0 0.2 0.2 {}
T {out of the line regulation.} 500 185 0 0 0.2 0.2 {}
T {Psense: W 3.75, an eighth of a branch,} 1030 -40 0 0 0.2 0.2 {}
T {for the start-up sense} 1030 -15 0 0 0.2 0.2 {}
T {Wire estimates, returned to vdd because this leaf has no vss port} 40 520 0 0 0.2 0.2 {}
C {iopin.sym} 40 -180 0 1 {name=p1 lab=vdd}
C {ipin.sym} 100 420 0 0 {name=p2 lab=vg}
C {iopin.sym} 150 280 0 1 {name=p3 lab=a}
C {iopin.sym} 450 280 0 0 {name=p4 lab=b}
C {iopin.sym} 690 280 0 1 {name=p5 lab=vref}
C {iopin.sym} 990 280 0 0 {name=p6 lab=isense}
N 40 -180 940 -180 {}
N 200 -30 200 -180 {}
N 400 -30 400 -180 {}
N 740 -30 740 -180 {}
N 940 -30 940 -180 {}
N 200 0 150 0 {}
N 400 0 450 0 {}
N 740 0 690 0 {}
N 940 0 990 0 {}
N 240 0 360 0 {}
N 780 0 900 0 {}
N 310 0 310 420 {}
N 840 0 840 420 {}
N 100 420 310 420 {}
N 310 420 840 420 {}
N 200 30 200 130 {}
N 400 30 400 130 {}
N 180 160 150 160 {}
N 380 160 350 160 {}
N 200 190 200 280 {}
N 200 280 150 280 {}
N 400 190 400 280 {}
N 400 280 450 280 {}
N 740 30 740 280 {}
N 740 280 690 280 {}
N 940 30 940 280 {}
N 940 280 990 280 {}
N 100 590 100 560 {}
N 100 650 100 680 {}
N 260 590 260 560 {}
N 260 650 260 680 {}
N 420 590 420 560 {}
N 420 650 420 680 {}
N 580 590 580 560 {}
N 580 650 580 680 {}
C {sky130_fd_pr/pfet_01v8.sym} 220 0 0 1 {name=P1[3:0] W=7.5 L=18.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/pfet_01v8.sym} 380 0 0 0 {name=P2[3:0] W=7.5 L=18.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/pfet_01v8.sym} 760 0 0 1 {name=P3[3:0] W=7.5 L=18.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/pfet_01v8.sym} 920 0 0 0 {name=Psense W=3.75 L=18.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/res_high_po.sym} 200 160 0 0 {name=RDa W=1 L=550 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 400 160 0 0 {name=RDb W=1 L=550 model=res_high_po spiceprefix=X mult=1}
C {capa.sym} 100 620 0 0 {name=C1 m=1 value=20f}
C {capa.sym} 260 620 0 0 {name=C2 m=1 value=10f}
C {capa.sym} 420 620 0 0 {name=C3 m=1 value=10f}
C {capa.sym} 580 620 0 0 {name=C4 m=1 value=10f}
C {lab_pin.sym} 150 0 0 0 {name=l1 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 450 0 0 1 {name=l2 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 690 0 0 0 {name=l3 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 990 0 0 1 {name=l4 sig_type=std_logic lab=vdd}
C {lab_wire.sym} 200 90 0 0 {name=l5 sig_type=std_logic lab=pa}
C {lab_wire.sym} 400 90 0 1 {name=l6 sig_type=std_logic lab=pb}
C {lab_pin.sym} 150 160 0 0 {name=l7 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 350 160 0 0 {name=l8 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 100 560 0 0 {name=l9 sig_type=std_logic lab=vg}
C {lab_pin.sym} 100 680 0 0 {name=l10 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 260 560 0 0 {name=l11 sig_type=std_logic lab=a}
C {lab_pin.sym} 260 680 0 0 {name=l12 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 420 560 0 0 {name=l13 sig_type=std_logic lab=b}
C {lab_pin.sym} 420 680 0 0 {name=l14 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 580 560 0 0 {name=l15 sig_type=std_logic lab=vref}
C {lab_pin.sym} 580 680 0 0 {name=l16 sig_type=std_logic lab=vdd}
