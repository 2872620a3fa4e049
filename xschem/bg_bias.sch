v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {PTAT bias from a weak-inversion delta-VGS cell, independent of VG} -200 -420 0 0 0.3 0.3 {}
T {Ms1..3: W 0.55 L 20 in series, gates at vss,} -150 480 0 0 0.2 0.2 {}
T {the start-up reference of the cell} -150 505 0 0 0.2 0.2 {}
T {Msc: two of N1 on sc. Once the cell runs they} -150 540 0 0 0.2 0.2 {}
T {hold sc low with a 3x margin at ff_cold.} -150 565 0 0 0.2 0.2 {}
T {Mkc: W 1 L 1, pulls vbp down while the cell is off} -150 600 0 0 0.2 0.2 {}
T {Pd, Pm: lvt W 3 L 8, the cell mirror. Low VT leaves vbp high enough for} 430 -285 0 0 0.2 0.2 {}
T {the N2c cascode at ss_cold, 1.62 V} 430 -260 0 0 0.2 0.2 {}
T {N1c, N2c: as N1. N2 sees N1's VDS, so VDD no longer reaches the cell} 430 -235 0 0 0.2 0.2 {}
T {through N2's DIBL (cell current 3.7 % to 1 % over 1.62 to 1.98 V)} 430 -210 0 0 0.2 0.2 {}
T {N1: W 20 L 1. W/L 20 keeps 0.7 uA in weak inversion,} 430 480 0 0 0.2 0.2 {}
T {so Rp carries n VT ln 8.} 430 505 0 0 0.2 0.2 {}
T {N2: eight of N1, for the ln 8} 430 540 0 0 0.2 0.2 {}
T {Rp: W 2 L 585, a cell current of about 0.93 of a core} 430 575 0 0 0.2 0.2 {}
T {branch unit. It is the type of R1, so the ratio holds} 430 600 0 0 0.2 0.2 {}
T {over the corners.} 430 625 0 0 0.2 0.2 {}
T {Pamp: as Pd, one cell current for the amplifier bias} 900 230 0 0 0.2 0.2 {}
T {Pvi, Pcas: lvt W 0.42 L 8, about 0.15 uA each, for the} 900 265 0 0 0.2 0.2 {}
T {DAC OTA and for the DAC switch rail} 900 290 0 0 0.2 0.2 {}
T {Pfl, Rfl, Qfl: flat reference for the DAC. Pfl is lvt W 6 L 16 (long, so vflat} 1550 455 0 0 0.2 0.2 {}
T {moves 0.6 % over the supply range), Rfl is W 0.35 L 820} 1550 480 0 0 0.2 0.2 {}
T {and Qfl is a W0p68L0p68 pnp, so vflat is VBE plus the cell} 1550 505 0 0 0.2 0.2 {}
T {PTAT current across Rfl, independent of VG and of the} 1550 530 0 0 0.2 0.2 {}
T {amplifier offset.} 1550 555 0 0 0.2 0.2 {}
T {Npk, Ppk: park replica, four of the core mirror} 2180 -60 0 0 0.2 0.2 {}
T {units as diodes at four cell currents, so vpark} 2180 -35 0 0 0.2 0.2 {}
T {sits at VG. Four units give four times the slew} 2180 -10 0 0 0.2 0.2 {}
T {on the 12.5 pF of VG.} 2180 15 0 0 0.2 0.2 {}
C {iopin.sym} -200 -350 0 1 {name=p1 lab=vdd}
C {iopin.sym} -200 -310 0 1 {name=p2 lab=vss}
C {iopin.sym} 1010 120 0 0 {name=p3 lab=iamp}
C {iopin.sym} 1260 120 0 0 {name=p4 lab=ivi}
C {iopin.sym} 1510 120 0 0 {name=p5 lab=icas}
C {iopin.sym} 2080 110 0 0 {name=p7 lab=vpark}
C {iopin.sym} 1800 100 0 0 {name=p6 lab=vflat}
N 20 -100 70 -100 {}
N -20 -100 -50 -100 {}
N 20 -10 70 -10 {}
N -20 -10 -50 -10 {}
N 20 80 70 80 {}
N -20 80 -50 80 {}
N 20 -130 20 -160 {}
N 20 -70 20 -40 {}
N 20 20 20 50 {}
N -50 -100 -50 -10 {}
N -50 -10 -50 80 {}
N -50 -100 -50 -130 {}
N 20 200 70 200 {}
N 20 230 20 260 {}
N 20 110 20 170 {}
N 220 140 270 140 {}
N 220 170 220 200 {}
N 20 140 180 140 {}
N -20 200 -80 200 {}
N -80 200 -80 420 {}
N 220 110 220 -120 {}
N 500 0 450 0 {}
N 500 -30 500 -60 {}
N 700 0 750 0 {}
N 700 -30 700 -60 {}
N 500 200 450 200 {}
N 700 200 750 200 {}
N 500 230 500 260 {}
N 540 0 660 0 {}
N 580 0 580 -120 {}
N 620 0 620 60 {}
N 620 60 700 60 {}
N 700 30 700 60 {}
N 700 60 700 70 {}
N 700 130 700 170 {}
N 700 100 750 100 {}
N 500 30 500 50 {}
N 500 50 500 70 {}
N 500 50 580 50 {}
N 580 50 580 100 {}
N 540 100 580 100 {}
N 580 100 660 100 {}
N 500 130 500 140 {}
N 500 140 500 170 {}
N 500 100 450 100 {}
N 540 200 660 200 {}
N 620 200 620 140 {}
N 620 140 500 140 {}
N 570 200 570 420 {}
N 700 230 700 270 {}
N 680 300 650 300 {}
N 700 330 700 360 {}
N 970 0 1020 0 {}
N 970 -30 970 -60 {}
N 900 -120 900 0 {}
N 900 0 930 0 {}
N 970 30 970 120 {}
N 970 120 1010 120 {}
N 1220 0 1270 0 {}
N 1220 -30 1220 -60 {}
N 1150 -120 1150 0 {}
N 1150 0 1180 0 {}
N 1220 30 1220 120 {}
N 1220 120 1260 120 {}
N 1470 0 1520 0 {}
N 1470 -30 1470 -60 {}
N 1400 -120 1400 0 {}
N 1400 0 1430 0 {}
N 1470 30 1470 120 {}
N 1470 120 1510 120 {}
N 1720 0 1770 0 {}
N 1720 -30 1720 -60 {}
N 1650 -120 1650 0 {}
N 1650 0 1680 0 {}
N 1720 30 1720 130 {}
N 1720 100 1800 100 {}
N 1700 160 1670 160 {}
N 1720 190 1720 230 {}
N 1680 260 1650 260 {}
N 1720 290 1720 320 {}
N 2020 0 2070 0 {}
N 2020 -30 2020 -60 {}
N 2020 200 2070 200 {}
N 2020 230 2020 260 {}
N 1980 0 1980 60 {}
N 1980 60 2020 60 {}
N 2020 30 2020 170 {}
N 2020 110 2080 110 {}
N 1980 200 1950 200 {}
N 1950 200 1950 420 {}
N 220 -120 580 -120 {}
N 580 -120 900 -120 {}
N 900 -120 1150 -120 {}
N 1150 -120 1400 -120 {}
N 1400 -120 1650 -120 {}
N -80 420 570 420 {}
N 570 420 1950 420 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -100 0 0 {name=Ms1 W=0.55 L=20 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/pfet_01v8.sym} 0 -10 0 0 {name=Ms2 W=0.55 L=20 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/pfet_01v8.sym} 0 80 0 0 {name=Ms3 W=0.55 L=20 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet_01v8.sym} 0 200 0 0 {name=Msc[1:0] W=20 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet_01v8.sym} 200 140 0 0 {name=Mkc W=1 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 520 0 0 1 {name=Pm W=3 L=8 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 680 0 0 0 {name=Pd W=3 L=8 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet_01v8.sym} 520 100 0 1 {name=N1c W=20 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet_01v8.sym} 680 100 0 0 {name=N2c W=20 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 450 100 0 0 {name=l60 sig_type=std_logic lab=vss}
C {lab_pin.sym} 750 100 0 1 {name=l61 sig_type=std_logic lab=vss}
C {lab_wire.sym} 620 100 0 0 {name=l62 sig_type=std_logic lab=vnc}
C {lab_wire.sym} 700 150 0 1 {name=l63 sig_type=std_logic lab=n2d}
C {sky130_fd_pr/nfet_01v8.sym} 520 200 0 1 {name=N1 W=20 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet_01v8.sym} 680 200 0 0 {name=N2[7:0] W=20 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/res_high_po.sym} 700 300 2 1 {name=Rp W=2 L=585.0 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 950 0 0 0 {name=Pamp W=3 L=8 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 0 0 0 {name=Pvi W=0.42 L=8 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1450 0 0 0 {name=Pcas W=0.42 L=8 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1700 0 0 0 {name=Pfl W=6 L=16 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/res_high_po.sym} 1720 160 2 1 {name=Rfl W=0.35 L=820 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/pnp_05v5.sym} 1700 260 0 0 {name=Qfl model=pnp_05v5_W0p68L0p68 m=1 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 2000 0 0 0 {name=Ppk[3:0] W=7.5 L=18.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet_01v8.sym} 2000 200 0 0 {name=Npk[3:0] W=20 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 70 -100 0 1 {name=l1 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 70 -10 0 1 {name=l2 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 70 80 0 1 {name=l3 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 -160 0 0 {name=l4 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -50 -130 0 0 {name=l5 sig_type=std_logic lab=vss}
C {lab_pin.sym} 70 200 0 1 {name=l6 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 260 0 1 {name=l7 sig_type=std_logic lab=vss}
C {lab_pin.sym} 270 140 0 1 {name=l8 sig_type=std_logic lab=vss}
C {lab_pin.sym} 220 200 0 1 {name=l9 sig_type=std_logic lab=vss}
C {lab_wire.sym} 100 140 0 1 {name=l10 sig_type=std_logic lab=sc}
C {lab_pin.sym} 450 0 0 0 {name=l11 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 500 -60 0 0 {name=l12 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 750 0 0 1 {name=l13 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 700 -60 0 1 {name=l14 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 450 200 0 0 {name=l15 sig_type=std_logic lab=vss}
C {lab_pin.sym} 750 200 0 1 {name=l16 sig_type=std_logic lab=vss}
C {lab_pin.sym} 500 260 0 0 {name=l17 sig_type=std_logic lab=vss}
C {lab_wire.sym} 700 250 0 0 {name=l18 sig_type=std_logic lab=vr}
C {lab_pin.sym} 650 300 0 0 {name=l19 sig_type=std_logic lab=vss}
C {lab_pin.sym} 700 360 0 1 {name=l20 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1020 0 0 1 {name=l21 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 970 -60 0 1 {name=l22 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1270 0 0 1 {name=l23 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1220 -60 0 1 {name=l24 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1520 0 0 1 {name=l25 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1470 -60 0 1 {name=l26 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1770 0 0 1 {name=l27 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1720 -60 0 1 {name=l28 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1670 160 0 0 {name=l29 sig_type=std_logic lab=vss}
C {lab_wire.sym} 1720 210 0 0 {name=l30 sig_type=std_logic lab=fe}
C {lab_pin.sym} 1650 260 0 0 {name=l31 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1720 320 0 1 {name=l32 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2070 0 0 1 {name=l33 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2020 -60 0 1 {name=l34 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2070 200 0 1 {name=l35 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2020 260 0 1 {name=l36 sig_type=std_logic lab=vss}
C {lab_wire.sym} 400 -120 0 1 {name=l37 sig_type=std_logic lab=vbp}
C {lab_wire.sym} 300 420 0 1 {name=l38 sig_type=std_logic lab=vn}
