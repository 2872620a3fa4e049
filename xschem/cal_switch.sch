v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Calibration switches around the error amplifier} 0 -980 0 0 0.3 0.3 {}
T {SW_SEL, closed while tie is low} 120 -860 0 0 0.25 0.25 {}
T {lvt, W 4: 7 kohm at 0.85 V, ss_cold} 231 -748 0 0 0.2 0.2 {}
T {lvt, W 2: takes over above 1 V} 469 -670 0 1 0.2 0.2 {}
T {SW_TIE, closed while tie is high} 700 -860 0 0 0.25 0.25 {}
T {twin of M1} 791 -748 0 0 0.2 0.2 {}
T {twin of M2} 1029 -670 0 1 0.2 0.2 {}
T {SW_HOLD, closed while hold is low} 1380 -900 0 0 0.25 0.25 {}
T {VG sits at 0.3 to 0.8 V with this core, too low for a PMOS switch} 1380 -870 0 0 0.2 0.2 {}
T {W 6: M5 and M6 in series 0.7 kohm at VG 0.3 V, ss_cold} 1491 -748 0 0 0.2 0.2 {}
T {twin of M5, nf 2 puts one} 2109 -670 0 1 0.2 0.2 {}
T {drain strip on vg (junction leakage)} 2109 -650 0 1 0.2 0.2 {}
T {minimum: pulls the middle node to vdd,} 1831 -768 0 0 0.2 0.2 {}
T {so VGS of M6 stays at -VG} 1831 -748 0 0 0.2 0.2 {}
T {local inverters} 120 -480 0 0 0.25 0.25 {}
T {hvt: off leakage at ff_hot} 291 -388 0 0 0.2 0.2 {}
T {minimum, logic} 291 -268 0 0 0.2 0.2 {}
T {hvt: off leakage at ff_hot} 691 -388 0 0 0.2 0.2 {}
T {minimum, logic} 691 -268 0 0 0.2 0.2 {}
T {L 0.5: delay for M7} 1091 -388 0 0 0.2 0.2 {}
T {L 0.5: delay for M7} 1091 -268 0 0 0.2 0.2 {}
T {M7 turns on only after M5 and M6 are off, and turns off at once} 1300 -480 0 0 0.25 0.25 {}
T {hvt, minimum, logic} 1511 -388 0 0 0.2 0.2 {}
T {hvt, minimum, logic} 1769 -388 0 1 0.2 0.2 {}
T {minimum, logic} 1489 -268 0 1 0.2 0.2 {}
T {minimum, logic} 1511 -148 0 0 0.2 0.2 {}
C {iopin.sym} 0 -920 0 0 {name=p1 lab=vdd}
C {iopin.sym} 0 -890 0 0 {name=p2 lab=vss}
C {iopin.sym} 1180 -780 0 0 {name=p4 lab=a}
C {iopin.sym} 100 -780 0 1 {name=p3 lab=b}
C {iopin.sym} 1180 -620 0 0 {name=p5 lab=inp_amp}
C {iopin.sym} 1360 -780 0 1 {name=p6 lab=amp_out}
C {iopin.sym} 2240 -780 0 0 {name=p7 lab=vg}
C {ipin.sym} 160 -280 0 0 {name=p8 lab=tie}
C {ipin.sym} 560 -280 0 0 {name=p9 lab=hold}
N 180 -700 160 -700 {}
N 520 -700 540 -700 {}
N 220 -700 250 -700 {}
N 480 -700 450 -700 {}
N 100 -780 220 -780 {}
N 220 -780 480 -780 {}
N 220 -730 220 -780 {}
N 480 -730 480 -780 {}
N 220 -670 220 -620 {}
N 480 -670 480 -620 {}
N 740 -700 720 -700 {}
N 1080 -700 1100 -700 {}
N 780 -700 810 -700 {}
N 1040 -700 1010 -700 {}
N 780 -780 1040 -780 {}
N 1040 -780 1180 -780 {}
N 780 -730 780 -780 {}
N 1040 -730 1040 -780 {}
N 780 -670 780 -620 {}
N 1040 -670 1040 -620 {}
N 220 -620 480 -620 {}
N 480 -620 780 -620 {}
N 780 -620 1040 -620 {}
N 1040 -620 1180 -620 {}
N 1440 -700 1420 -700 {}
N 1780 -700 1760 -700 {}
N 2160 -700 2180 -700 {}
N 1480 -700 1510 -700 {}
N 1820 -700 1850 -700 {}
N 2120 -700 2090 -700 {}
N 1360 -780 1480 -780 {}
N 1480 -780 1480 -730 {}
N 2240 -780 2120 -780 {}
N 2120 -780 2120 -730 {}
N 1820 -730 1820 -770 {}
N 1480 -670 1480 -620 {}
N 1480 -620 1820 -620 {}
N 1820 -620 2120 -620 {}
N 1820 -670 1820 -620 {}
N 2120 -670 2120 -620 {}
N 280 -370 280 -400 {}
N 280 -190 280 -160 {}
N 280 -340 310 -340 {}
N 280 -220 310 -220 {}
N 240 -340 240 -280 {}
N 240 -280 240 -220 {}
N 280 -310 280 -280 {}
N 280 -280 280 -250 {}
N 280 -280 420 -280 {}
N 160 -280 240 -280 {}
N 680 -370 680 -400 {}
N 680 -190 680 -160 {}
N 680 -340 710 -340 {}
N 680 -220 710 -220 {}
N 640 -340 640 -280 {}
N 640 -280 640 -220 {}
N 680 -310 680 -280 {}
N 680 -280 680 -250 {}
N 680 -280 860 -280 {}
N 860 -280 1040 -280 {}
N 560 -280 640 -280 {}
N 860 -280 860 -240 {}
N 1080 -370 1080 -400 {}
N 1080 -190 1080 -160 {}
N 1080 -340 1110 -340 {}
N 1080 -220 1110 -220 {}
N 1040 -340 1040 -280 {}
N 1040 -280 1040 -220 {}
N 1080 -310 1080 -280 {}
N 1080 -280 1080 -250 {}
N 1080 -280 1360 -280 {}
N 1500 -370 1500 -400 {}
N 1780 -370 1780 -400 {}
N 1500 -70 1500 -40 {}
N 1500 -340 1530 -340 {}
N 1780 -340 1750 -340 {}
N 1500 -220 1470 -220 {}
N 1500 -100 1530 -100 {}
N 1500 -310 1500 -280 {}
N 1500 -280 1500 -250 {}
N 1500 -280 1780 -280 {}
N 1780 -280 1780 -310 {}
N 1780 -280 1820 -280 {}
N 1500 -190 1500 -130 {}
N 1460 -340 1360 -340 {}
N 1360 -340 1360 -280 {}
N 1360 -280 1360 -100 {}
N 1360 -100 1460 -100 {}
N 1820 -340 1960 -340 {}
N 1960 -340 1960 -220 {}
N 1960 -220 1960 0 {}
N 1540 -220 1960 -220 {}
N 640 -220 640 0 {}
N 640 0 1960 0 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 -700 0 0 {name=M1 W=4 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 500 -700 0 1 {name=M2 W=2 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 160 -700 0 0 {name=l1 sig_type=std_logic lab=tieb}
C {lab_pin.sym} 540 -700 0 1 {name=l2 sig_type=std_logic lab=tie}
C {lab_pin.sym} 250 -700 0 1 {name=l3 sig_type=std_logic lab=vss}
C {lab_pin.sym} 450 -700 0 0 {name=l4 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 760 -700 0 0 {name=M3 W=4 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1060 -700 0 1 {name=M4 W=2 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 720 -700 0 0 {name=l5 sig_type=std_logic lab=tie}
C {lab_pin.sym} 1100 -700 0 1 {name=l6 sig_type=std_logic lab=tieb}
C {lab_pin.sym} 810 -700 0 1 {name=l7 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1010 -700 0 0 {name=l8 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1460 -700 0 0 {name=M5 W=6 L=0.35 nf=2 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1800 -700 0 0 {name=M7 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet_01v8.sym} 2140 -700 0 1 {name=M6 W=6 L=0.35 nf=2 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1420 -700 0 0 {name=l9 sig_type=std_logic lab=holdb}
C {lab_pin.sym} 1760 -700 0 0 {name=l10 sig_type=std_logic lab=hold_lateb}
C {lab_pin.sym} 2180 -700 0 1 {name=l11 sig_type=std_logic lab=holdb}
C {lab_pin.sym} 1510 -700 0 1 {name=l12 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1850 -700 0 1 {name=l13 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2090 -700 0 0 {name=l14 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1820 -770 0 0 {name=l15 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 260 -340 0 0 {name=M8 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet_01v8.sym} 260 -220 0 0 {name=M9 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 280 -400 0 0 {name=l16 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 280 -160 0 0 {name=l17 sig_type=std_logic lab=vss}
C {lab_pin.sym} 310 -340 0 1 {name=l18 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 310 -220 0 1 {name=l19 sig_type=std_logic lab=vss}
C {lab_pin.sym} 420 -280 0 1 {name=l20 sig_type=std_logic lab=tieb}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 660 -340 0 0 {name=M10 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet_01v8.sym} 660 -220 0 0 {name=M11 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 680 -400 0 0 {name=l21 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 680 -160 0 0 {name=l22 sig_type=std_logic lab=vss}
C {lab_pin.sym} 710 -340 0 1 {name=l23 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 710 -220 0 1 {name=l24 sig_type=std_logic lab=vss}
C {lab_pin.sym} 860 -240 0 1 {name=l25 sig_type=std_logic lab=holdb}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1060 -340 0 0 {name=M12 W=0.42 L=0.5 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet_01v8.sym} 1060 -220 0 0 {name=M13 W=0.42 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1080 -400 0 0 {name=l26 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1080 -160 0 0 {name=l27 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1110 -340 0 1 {name=l28 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1110 -220 0 1 {name=l29 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1480 -340 0 0 {name=M15 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1800 -340 0 1 {name=M14 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet_01v8.sym} 1520 -220 0 1 {name=M16 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet_01v8.sym} 1480 -100 0 0 {name=M17 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1500 -400 0 0 {name=l30 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1780 -400 0 0 {name=l31 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1500 -40 0 0 {name=l32 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1530 -340 0 1 {name=l33 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1750 -340 0 0 {name=l34 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1470 -220 0 0 {name=l35 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1530 -100 0 1 {name=l36 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1820 -280 0 1 {name=l37 sig_type=std_logic lab=hold_lateb}
