v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Error amplifier load, second stage, Miller compensation and park} -100 -860 0 0 0.3 0.3 {}
T {ML1, ML2: W 4 L 10, WL 40 um2 in strong inversion.} -60 -720 0 0 0.2 0.2 {}
T {Its gm is a quarter of the pair gm, so it adds 0.5 mV sigma of offset.} -60 -695 0 0 0.2 0.2 {}
T {input pair (amp_pair)} 120 -150 0 0 0.2 0.2 {}
T {MEQN, MEQP: d1 to d2 in park, so the first} -120 -250 0 0 0.2 0.2 {}
T {stage leaves park at its balance point} -120 -225 0 0 0.2 0.2 {}
T {MB: W 8 L 2 diode, one cell current from bg_bias} -150 200 0 0 0.2 0.2 {}
T {MT: two of MB, a 1.4 uA tail and 0.34 uA a pair device, in} -150 225 0 0 0.2 0.2 {}
T {weak inversion, so gm stays flat with the PTAT tail} -150 250 0 0 0.2 0.2 {}
T {MS: W 4 L 0.15, cuts the second stage in park} 960 -510 0 0 0.2 0.2 {}
T {MP2: W 4.5 L 2. W puts d1 near d2 at the} 960 -440 0 0 0.2 0.2 {}
T {closed-loop point (systematic offset within 0.3 mV).} 960 -415 0 0 0.2 0.2 {}
T {MPC: W 10 L 0.5 output cascode. With MSK it leaves 14 to 34 uV between} 960 -390 0 0 0.2 0.2 {}
T {the search at VDD/2 and the closed loop at VG (at most 0.14 LSB).} 960 -365 0 0 0.2 0.2 {}
T {MSK: W 10 L 0.5 sink cascode. Its gate mskg is vcn} 960 -60 0 0 0.2 0.2 {}
T {while running and vss in park (MTG, MSKD).} 960 -35 0 0 0.2 0.2 {}
T {MN: W 26 L 6, a second-stage sink of about 4.9 uA} 1010 40 0 0 0.2 0.2 {}
T {MPCB, MNCB: cascode bias vcp, one bias} 1060 -190 0 0 0.2 0.2 {}
T {unit into a W 0.42 L 4 diode} 1060 -165 0 0 0.2 0.2 {}
T {MPCN, MNCD: W 0.42 L 4, cascode bias vcn. The sink node} 1700 -330 0 0 0.2 0.2 {}
T {sits at about 0.15 V, so the output still swings to 0.3 V} 1700 -305 0 0 0.2 0.2 {}
T {at ss_cold.} 1700 -280 0 0 0.2 0.2 {}
T {MCN, MCP: minimum transmission gate, opens} 400 -120 0 0 0.2 0.2 {}
T {the Miller branch at d1 while ccoff is high} 400 -95 0 0 0.2 0.2 {}
T {RZ: W 1 L 300, about 96 kohm, puts the zero} 400 -60 0 0 0.2 0.2 {}
T {under the unity-gain frequency, for 65 deg} 400 -35 0 0 0.2 0.2 {}
T {or more at every corner} 400 -10 0 0 0.2 0.2 {}
T {CC: 45 x 45 um, about 4 pF, keeps the loop} 400 25 0 0 0.2 0.2 {}
T {unity-gain frequency near half the VG pole} 400 50 0 0 0.2 0.2 {}
T {MPKP, MPKI: park inverter} 1150 400 0 0 0.2 0.2 {}
T {MIP, MIN: minimum inverter for ccon} 1500 400 0 0 0.2 0.2 {}
T {MUP2, MUP, RUP, RDN, MDN, MDN2: divider to} 2130 160 0 0 0.2 0.2 {}
T {VDD/2 on out, on during the search only (ccoff} 2130 185 0 0 0.2 0.2 {}
T {high and park low). RUP and RDN are W 0.35 L 400.} 2130 210 0 0 0.2 0.2 {}
T {MPK: W 1 L 0.15, out to vpark in park} 2230 600 0 0 0.2 0.2 {}
T {RT1, RT2: metal straps, dacp is d1 and dacn is d2} 60 580 0 0 0.2 0.2 {}
T {wire estimates} 480 530 0 0 0.2 0.2 {}
C {iopin.sym} -100 -780 0 1 {name=p1 lab=vdd}
C {iopin.sym} -100 -740 0 1 {name=p2 lab=vss}
C {iopin.sym} 380 -200 0 0 {name=p4 lab=d1}
C {iopin.sym} 60 -200 0 1 {name=p3 lab=d2}
C {iopin.sym} 260 -80 0 0 {name=p5 lab=tail}
C {opin.sym} 960 -200 0 0 {name=p7 lab=out}
C {ipin.sym} -100 -40 0 0 {name=p6 lab=ibias}
C {iopin.sym} 140 490 0 0 {name=p11 lab=dacp}
C {iopin.sym} 340 490 0 0 {name=p12 lab=dacn}
C {ipin.sym} 1490 240 0 0 {name=p9 lab=ccoff}
C {ipin.sym} 1140 240 0 0 {name=p8 lab=park}
C {iopin.sym} 2290 530 0 0 {name=p10 lab=vpark}
N 100 -570 50 -570 {}
N 340 -570 390 -570 {}
N 100 -600 100 -630 {}
N 340 -600 340 -630 {}
N 140 -570 300 -570 {}
N 180 -570 180 -510 {}
N 180 -510 100 -510 {}
N 220 -400 270 -400 {}
N 220 -290 270 -290 {}
N 180 -400 160 -400 {}
N 180 -290 160 -290 {}
N 220 -430 340 -430 {}
N 220 -370 100 -370 {}
N 220 -320 100 -320 {}
N 220 -260 340 -260 {}
N 100 -540 100 -510 {}
N 100 -510 100 -370 {}
N 100 -370 100 -320 {}
N 100 -320 100 -200 {}
N 100 -200 60 -200 {}
N 340 -540 340 -470 {}
N 340 -470 340 -430 {}
N 340 -430 340 -260 {}
N 340 -260 340 -200 {}
N 340 -200 380 -200 {}
N 220 20 270 20 {}
N 20 20 70 20 {}
N 220 50 220 80 {}
N 20 50 20 80 {}
N 220 -10 220 -80 {}
N 220 -80 260 -80 {}
N 20 -10 20 -40 {}
N 20 -40 -50 -40 {}
N -50 -40 -50 20 {}
N -50 20 -20 20 {}
N -50 -40 -100 -40 {}
N -50 20 -50 140 {}
N -50 140 150 140 {}
N 150 140 830 140 {}
N 830 140 830 20 {}
N 830 20 860 20 {}
N 150 140 150 20 {}
N 150 20 180 20 {}
N 900 -570 950 -570 {}
N 900 -470 950 -470 {}
N 900 -330 850 -330 {}
N 900 -100 850 -100 {}
N 900 20 950 20 {}
N 900 -600 900 -630 {}
N 860 -570 830 -570 {}
N 900 50 900 80 {}
N 900 -540 900 -500 {}
N 900 -440 900 -360 {}
N 900 -300 900 -200 {}
N 900 -200 900 -170 {}
N 900 -170 900 -130 {}
N 900 -200 960 -200 {}
N 900 -70 900 -10 {}
N 340 -470 860 -470 {}
N 460 -400 410 -400 {}
N 740 -400 790 -400 {}
N 500 -400 530 -400 {}
N 700 -400 670 -400 {}
N 460 -430 600 -430 {}
N 600 -430 740 -430 {}
N 600 -470 600 -430 {}
N 460 -370 600 -370 {}
N 600 -370 740 -370 {}
N 580 -300 550 -300 {}
N 600 -370 600 -330 {}
N 600 -270 600 -230 {}
N 600 -170 900 -170 {}
N 1400 -570 1350 -570 {}
N 1600 -570 1650 -570 {}
N 1400 -250 1450 -250 {}
N 1600 -380 1650 -380 {}
N 1400 -600 1400 -630 {}
N 1600 -600 1600 -630 {}
N 1400 -220 1400 -190 {}
N 1600 -350 1600 -320 {}
N 1360 -250 1330 -250 {}
N 1440 -570 1560 -570 {}
N 1480 -570 1480 -510 {}
N 1480 -510 1400 -510 {}
N 1400 -540 1400 -510 {}
N 1400 -510 1400 -330 {}
N 1400 -330 1400 -280 {}
N 1400 -330 940 -330 {}
N 1600 -540 1600 -470 {}
N 1600 -470 1600 -440 {}
N 1600 -440 1600 -410 {}
N 1560 -380 1530 -380 {}
N 1530 -380 1530 -440 {}
N 1530 -440 1600 -440 {}
N 1800 -190 1850 -190 {}
N 1800 -40 1750 -40 {}
N 1760 -190 1730 -190 {}
N 1840 -40 1870 -40 {}
N 1800 -10 1800 20 {}
N 1600 -470 1800 -470 {}
N 1800 -470 1800 -220 {}
N 1800 -160 1800 -100 {}
N 1800 -100 1800 -70 {}
N 1800 -100 940 -100 {}
N 1250 180 1300 180 {}
N 1250 300 1300 300 {}
N 1250 150 1250 120 {}
N 1250 330 1250 360 {}
N 1210 180 1180 180 {}
N 1180 180 1180 300 {}
N 1180 300 1210 300 {}
N 1180 240 1140 240 {}
N 1250 210 1250 270 {}
N 1250 240 1290 240 {}
N 1600 180 1650 180 {}
N 1600 300 1650 300 {}
N 1600 150 1600 120 {}
N 1600 330 1600 360 {}
N 1560 180 1530 180 {}
N 1530 180 1530 300 {}
N 1530 300 1560 300 {}
N 1530 240 1490 240 {}
N 1600 210 1600 270 {}
N 1600 240 1640 240 {}
N 2000 160 2050 160 {}
N 2000 250 2050 250 {}
N 2000 550 2050 550 {}
N 2000 640 2050 640 {}
N 1980 340 1950 340 {}
N 1980 460 1950 460 {}
N 2000 130 2000 100 {}
N 2000 670 2000 700 {}
N 1960 160 1930 160 {}
N 1960 250 1930 250 {}
N 1960 550 1930 550 {}
N 1960 640 1930 640 {}
N 2000 190 2000 220 {}
N 2000 280 2000 310 {}
N 2000 370 2000 400 {}
N 2000 400 2000 430 {}
N 2000 490 2000 520 {}
N 2000 580 2000 610 {}
N 2250 460 2300 460 {}
N 2210 460 2180 460 {}
N 2000 400 2250 400 {}
N 2250 400 2250 430 {}
N 2250 490 2250 530 {}
N 2250 530 2290 530 {}
N 100 390 100 360 {}
N 300 390 300 360 {}
N 100 450 100 490 {}
N 100 490 140 490 {}
N 300 450 300 490 {}
N 300 490 340 490 {}
N 500 390 500 360 {}
N 500 450 500 480 {}
N 630 390 630 360 {}
N 630 450 630 480 {}
N 760 390 760 360 {}
N 760 450 760 480 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 120 -570 0 1 {name=ML2 W=4 L=10 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 320 -570 0 0 {name=ML1 W=4 L=10 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet_01v8.sym} 200 -400 0 0 {name=MEQN W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 -290 0 0 {name=MEQP W=1 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet_01v8.sym} 200 20 0 0 {name=MT[1:0] W=8 L=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet_01v8.sym} 0 20 0 0 {name=MB W=8 L=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/pfet_01v8.sym} 880 -570 0 0 {name=MS W=4 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 880 -470 0 0 {name=MP2 W=4.5 L=2 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 920 -330 0 1 {name=MPC W=10.0 L=0.5 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet_01v8.sym} 920 -100 0 1 {name=MSK W=10.0 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet_01v8.sym} 880 20 0 0 {name=MN[3:0] W=26 L=6 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/pfet_01v8.sym} 480 -400 2 0 {name=MCP W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet_01v8.sym} 720 -400 0 0 {name=MCN W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/res_high_po.sym} 600 -300 0 0 {name=RZ W=1 L=300.0 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 -200 0 0 {name=CC model=cap_mim_m3_1 W=45 L=45 MF=1 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1420 -570 0 1 {name=MPCB W=0.42 L=4.0 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1580 -570 0 0 {name=MPCN W=0.42 L=4.0 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet_01v8.sym} 1380 -250 0 0 {name=MNCB W=8 L=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet_01v8.sym} 1580 -380 0 0 {name=MNCD W=0.42 L=4.0 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet_01v8.sym} 1780 -190 0 0 {name=MTG W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet_01v8.sym} 1820 -40 0 1 {name=MSKD W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/pfet_01v8.sym} 1230 180 0 0 {name=MPKP W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet_01v8.sym} 1230 300 0 0 {name=MPKI W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/pfet_01v8.sym} 1580 180 0 0 {name=MIP W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet_01v8.sym} 1580 300 0 0 {name=MIN W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/pfet_01v8.sym} 1980 160 0 0 {name=MUP2 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/pfet_01v8.sym} 1980 250 0 0 {name=MUP W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/res_high_po.sym} 2000 340 0 0 {name=RUP W=0.35 L=400 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 2000 460 0 0 {name=RDN W=0.35 L=400 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/nfet_01v8.sym} 1980 550 0 0 {name=MDN W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet_01v8.sym} 1980 640 0 0 {name=MDN2 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet_01v8.sym} 2230 460 0 0 {name=MPK W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/res_generic_m1.sym} 100 420 0 0 {name=RT1 W=0.5 L=1 model=res_generic_m1 mult=1}
C {sky130_fd_pr/res_generic_m1.sym} 300 420 0 0 {name=RT2 W=0.5 L=1 model=res_generic_m1 mult=1}
C {capa.sym} 500 420 0 0 {name=CW1 m=1 value=20f}
C {capa.sym} 630 420 0 0 {name=CW2 m=1 value=5f}
C {capa.sym} 760 420 0 0 {name=CW3 m=1 value=5f}
C {lab_pin.sym} 50 -570 0 0 {name=l1 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 390 -570 0 1 {name=l2 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 100 -630 0 0 {name=l3 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 340 -630 0 1 {name=l4 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 270 -400 0 1 {name=l5 sig_type=std_logic lab=vss}
C {lab_pin.sym} 270 -290 0 1 {name=l6 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 160 -400 0 0 {name=l7 sig_type=std_logic lab=park}
C {lab_pin.sym} 160 -290 0 0 {name=l8 sig_type=std_logic lab=parkb}
C {lab_pin.sym} 270 20 0 1 {name=l9 sig_type=std_logic lab=vss}
C {lab_pin.sym} 70 20 0 1 {name=l10 sig_type=std_logic lab=vss}
C {lab_pin.sym} 220 80 0 1 {name=l11 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 80 0 1 {name=l12 sig_type=std_logic lab=vss}
C {lab_pin.sym} 950 -570 0 1 {name=l13 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 950 -470 0 1 {name=l14 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 850 -330 0 0 {name=l15 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 850 -100 0 0 {name=l16 sig_type=std_logic lab=vss}
C {lab_pin.sym} 950 20 0 1 {name=l17 sig_type=std_logic lab=vss}
C {lab_pin.sym} 900 -630 0 1 {name=l18 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 830 -570 0 0 {name=l19 sig_type=std_logic lab=park}
C {lab_pin.sym} 900 80 0 1 {name=l20 sig_type=std_logic lab=vss}
C {lab_wire.sym} 900 -520 0 1 {name=l21 sig_type=std_logic lab=source2}
C {lab_wire.sym} 900 -400 0 0 {name=l22 sig_type=std_logic lab=pdrain}
C {lab_wire.sym} 900 -40 0 1 {name=l23 sig_type=std_logic lab=sink}
C {lab_pin.sym} 410 -400 0 0 {name=l24 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 790 -400 0 1 {name=l25 sig_type=std_logic lab=vss}
C {lab_pin.sym} 530 -400 0 1 {name=l26 sig_type=std_logic lab=ccoff}
C {lab_pin.sym} 670 -400 0 0 {name=l27 sig_type=std_logic lab=ccon}
C {lab_pin.sym} 550 -300 0 0 {name=l28 sig_type=std_logic lab=vss}
C {lab_wire.sym} 600 -350 0 1 {name=l29 sig_type=std_logic lab=miller1}
C {lab_wire.sym} 600 -250 0 1 {name=l30 sig_type=std_logic lab=miller2}
C {lab_pin.sym} 1350 -570 0 0 {name=l31 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1650 -570 0 1 {name=l32 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1450 -250 0 1 {name=l33 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1650 -380 0 1 {name=l34 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1400 -630 0 0 {name=l35 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1600 -630 0 1 {name=l36 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1400 -190 0 1 {name=l37 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1600 -320 0 1 {name=l38 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1330 -250 0 0 {name=l39 sig_type=std_logic lab=ibias}
C {lab_wire.sym} 1310 -330 0 1 {name=l40 sig_type=std_logic lab=vcp}
C {lab_pin.sym} 1850 -190 0 1 {name=l41 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1750 -40 0 0 {name=l42 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1730 -190 0 0 {name=l43 sig_type=std_logic lab=parkb}
C {lab_pin.sym} 1870 -40 0 1 {name=l44 sig_type=std_logic lab=park}
C {lab_pin.sym} 1800 20 0 1 {name=l45 sig_type=std_logic lab=vss}
C {lab_wire.sym} 1700 -470 0 1 {name=l46 sig_type=std_logic lab=vcn}
C {lab_wire.sym} 1500 -100 0 1 {name=l47 sig_type=std_logic lab=mskg}
C {lab_pin.sym} 1300 180 0 1 {name=l48 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1300 300 0 1 {name=l49 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1250 120 0 1 {name=l50 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1250 360 0 1 {name=l51 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1290 240 0 1 {name=l52 sig_type=std_logic lab=parkb}
C {lab_pin.sym} 1650 180 0 1 {name=l53 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1650 300 0 1 {name=l54 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1600 120 0 1 {name=l55 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1600 360 0 1 {name=l56 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1640 240 0 1 {name=l57 sig_type=std_logic lab=ccon}
C {lab_pin.sym} 2050 160 0 1 {name=l58 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2050 250 0 1 {name=l59 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2050 550 0 1 {name=l60 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2050 640 0 1 {name=l61 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1950 340 0 0 {name=l62 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1950 460 0 0 {name=l63 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2000 100 0 1 {name=l64 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2000 700 0 1 {name=l65 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1930 160 0 0 {name=l66 sig_type=std_logic lab=park}
C {lab_pin.sym} 1930 250 0 0 {name=l67 sig_type=std_logic lab=ccon}
C {lab_pin.sym} 1930 550 0 0 {name=l68 sig_type=std_logic lab=ccoff}
C {lab_pin.sym} 1930 640 0 0 {name=l69 sig_type=std_logic lab=parkb}
C {lab_pin.sym} 2300 460 0 1 {name=l70 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2180 460 0 0 {name=l71 sig_type=std_logic lab=park}
C {lab_wire.sym} 2130 400 0 1 {name=l72 sig_type=std_logic lab=out}
C {lab_pin.sym} 100 360 0 0 {name=l73 sig_type=std_logic lab=d1}
C {lab_pin.sym} 300 360 0 0 {name=l74 sig_type=std_logic lab=d2}
C {lab_pin.sym} 500 360 0 0 {name=l75 sig_type=std_logic lab=out}
C {lab_pin.sym} 500 480 0 0 {name=l76 sig_type=std_logic lab=vss}
C {lab_pin.sym} 630 360 0 0 {name=l77 sig_type=std_logic lab=d1}
C {lab_pin.sym} 630 480 0 0 {name=l78 sig_type=std_logic lab=vss}
C {lab_pin.sym} 760 360 0 0 {name=l79 sig_type=std_logic lab=d2}
C {lab_pin.sym} 760 480 0 0 {name=l80 sig_type=std_logic lab=vss}
T {MEQ2N, MEQ2P: d1 to d2 for the first cycle of each trial (eq),} 860 720 0 0 0.2 0.2 {}
T {so every decision starts from balance. Without it d1, slow at ss_cold,} 860 745 0 0 0.2 0.2 {}
T {kept the last trial's rail and a mismatch sample missed a bit.} 860 770 0 0 0.2 0.2 {}
T {MEQIP, MEQI: eq inverter} 760 720 0 1 0.2 0.2 {}
C {ipin.sym} 810 570 0 0 {name=p13 lab=eq}
C {sky130_fd_pr/pfet_01v8.sym} 900 510 0 0 {name=MEQIP W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet_01v8.sym} 900 630 0 0 {name=MEQI W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet_01v8.sym} 1080 510 0 0 {name=MEQ2N W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1080 640 0 0 {name=MEQ2P W=1 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 970 510 0 1 {name=l90 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 970 630 0 1 {name=l91 sig_type=std_logic lab=vss}
C {lab_pin.sym} 920 450 0 1 {name=l92 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 920 690 0 1 {name=l93 sig_type=std_logic lab=vss}
C {lab_pin.sym} 980 570 0 1 {name=l94 sig_type=std_logic lab=eqb}
C {lab_pin.sym} 1100 460 0 1 {name=l95 sig_type=std_logic lab=d1}
C {lab_pin.sym} 1100 560 0 1 {name=l96 sig_type=std_logic lab=d2}
C {lab_pin.sym} 1150 510 0 1 {name=l97 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1040 510 0 0 {name=l98 sig_type=std_logic lab=eq}
C {lab_pin.sym} 1100 590 0 1 {name=l99 sig_type=std_logic lab=d1}
C {lab_pin.sym} 1100 690 0 1 {name=l100 sig_type=std_logic lab=d2}
C {lab_pin.sym} 1150 640 0 1 {name=l101 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1040 640 0 0 {name=l102 sig_type=std_logic lab=eqb}
N 920 510 970 510 {}
N 920 630 970 630 {}
N 920 480 920 450 {}
N 920 660 920 690 {}
N 880 510 850 510 {}
N 850 510 850 630 {}
N 850 630 880 630 {}
N 850 570 810 570 {}
N 920 540 920 600 {}
N 920 570 980 570 {}
N 1100 480 1100 460 {}
N 1100 540 1100 560 {}
N 1100 510 1150 510 {}
N 1060 510 1040 510 {}
N 1100 610 1100 590 {}
N 1100 670 1100 690 {}
N 1100 640 1150 640 {}
N 1060 640 1040 640 {}
