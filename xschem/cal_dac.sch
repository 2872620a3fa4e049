v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Trim DAC with a flat unit current, steered in binary weights to dacp or dacn} -80 -920 0 0 0.3 0.3 {}
T {MOL1, MOL2: lvt W 2 L 2 load, low VT for headroom at ss_cold} -80 -680 0 0 0.2 0.2 {}
T {MOB, MOT: W 1 L 4, OTA bias, a tail of about 0.15 uA} -80 0 0 0 0.2 0.2 {}
T {MO1, MO2: W 4 L 2 pair, regular VT, so the tail keeps its} -80 35 0 0 0.2 0.2 {}
T {headroom with the inputs at 1.24 V and VDD at 1.62 V} -80 60 0 0 0.2 0.2 {}
T {CO: 32 x 32 um, Miller compensation of the V-to-I loop} -80 95 0 0 0.2 0.2 {}
T {MX: thirteen lvt W 2 L 4 units force vflat across RX, so x follows vflat} 640 -720 0 0 0.2 0.2 {}
T {MXC: five of the same units copy 5/13 of the flat current to MD} 640 -695 0 0 0.2 0.2 {}
T {RX0..5: six W 0.35 L 460 in series, about 3 Mohm. The flat} 480 260 0 0 0.2 0.2 {}
T {current is vflat/RX, and RX is the type of the bias cell} 480 285 0 0 0.2 0.2 {}
T {resistor, so the resistor TC cancels in the step.} 480 310 0 0 0.2 0.2 {}
T {MD: sixty-four W 1 L 4 diodes, the DAC unit, so the unit ratio} 960 170 0 0 0.2 0.2 {}
T {holds over temperature. Sixty-four units keep ifl fast enough} 960 195 0 0 0.2 0.2 {}
T {to settle within the wait phase.} 960 220 0 0 0.2 0.2 {}
T {MC1: W 1 L 8 diode on icas, a switch rail of about 0.65 V,} 1060 -650 0 0 0.2 0.2 {}
T {so the units see a fixed VDS (no VDD in the step).} 1060 -625 0 0 0.2 0.2 {}
T {MCD: W 10 L 10, a capacitor on icas} 1060 -600 0 0 0.2 0.2 {}
T {MUF: fixed unit on dacp, so code 16 is balanced.} 1340 260 0 0 0.2 0.2 {}
T {MSF is its cascode switch.} 1340 285 0 0 0.2 0.2 {}
T {MU: 2^b units for bit b, W 1 L 4 and about 2.5 nA each,} 1700 170 0 0 0.2 0.2 {}
T {a step of about 0.29 mV at the amplifier input} 1700 195 0 0 0.2 0.2 {}
T {MSP, MSN: lvt W 0.42 L 0.5 steering switches, also} 1700 230 0 0 0.2 0.2 {}
T {cascodes with their gates at the icas rail} 1700 255 0 0 0.2 0.2 {}
T {MIP, MIN, MJP, MJN: two inverters a bit on the icas rail} 1700 290 0 0 0.2 0.2 {}
T {MIP, MJP: lvt W 0.84 L 0.35 in two, the top halves (MIPS, MJPS) drawn above.} 1700 315 0 0 0.2 0.2 {}
T {Alone they leaked 20 nA at 125 C with the gate on the source, held the off switch} 1700 340 0 0 0.2 0.2 {}
T {at 0.3 V and pulled icas with VDD. The stack leaks about a tenth and still reaches icas at -40 C.} 1700 365 0 0 0.2 0.2 {}
T {MJN: lvt W 0.42 L 0.15, so the off gate sits within mV of vss} 1700 390 0 0 0.2 0.2 {}
T {MIPS, MJPS: stacked halves of the drivers' pull-ups} 1700 -1120 0 0 0.2 0.2 {}
T {one unit} 2120 -10 0 0 0.2 0.2 {}
T {two units} 2970 -10 0 0 0.2 0.2 {}
T {four units} 3820 -10 0 0 0.2 0.2 {}
T {eight units} 4670 -10 0 0 0.2 0.2 {}
T {sixteen units} 5520 -10 0 0 0.2 0.2 {}
T {MUC, MSC1, MSC2: calibration-only half step, one unit on} 5950 170 0 0 0.2 0.2 {}
T {dacp while cal is high. It turns the truncation of the} 5950 195 0 0 0.2 0.2 {}
T {search into rounding.} 5950 220 0 0 0.2 0.2 {}
T {MICP, MICN, MJCP, MJCN: its inverters on the icas rail} 5950 255 0 0 0.2 0.2 {}
C {iopin.sym} -80 -840 0 1 {name=p1 lab=vdd}
C {iopin.sym} -80 -800 0 1 {name=p2 lab=vss}
C {ipin.sym} 460 -350 0 1 {name=p4 lab=vflat}
C {iopin.sym} 20 -240 0 1 {name=p3 lab=ivi}
C {iopin.sym} 1120 -520 0 1 {name=p5 lab=icas}
C {ipin.sym} 1820 -420 0 0 {name=p6 lab=trim0}
C {ipin.sym} 2670 -420 0 0 {name=p7 lab=trim1}
C {ipin.sym} 3520 -420 0 0 {name=p8 lab=trim2}
C {ipin.sym} 4370 -420 0 0 {name=p9 lab=trim3}
C {ipin.sym} 5220 -420 0 0 {name=p10 lab=trim4}
C {iopin.sym} 6690 -700 0 0 {name=p12 lab=dacp}
C {iopin.sym} 1600 -640 0 1 {name=p13 lab=dacn}
C {ipin.sym} 6070 -420 0 0 {name=p11 lab=cal}
N 100 -500 50 -500 {}
N 360 -500 410 -500 {}
N 100 -350 150 -350 {}
N 360 -350 310 -350 {}
N 230 -180 280 -180 {}
N 70 -180 20 -180 {}
N 100 -530 100 -560 {}
N 360 -530 360 -560 {}
N 230 -150 230 -120 {}
N 70 -150 70 -120 {}
N 140 -500 320 -500 {}
N 180 -500 180 -440 {}
N 180 -440 100 -440 {}
N 100 -470 100 -440 {}
N 100 -440 100 -380 {}
N 360 -470 360 -430 {}
N 360 -430 360 -380 {}
N 100 -320 100 -280 {}
N 100 -280 230 -280 {}
N 230 -280 360 -280 {}
N 360 -280 360 -320 {}
N 230 -210 230 -280 {}
N 110 -180 190 -180 {}
N 150 -180 150 -240 {}
N 150 -240 70 -240 {}
N 70 -210 70 -240 {}
N 70 -240 20 -240 {}
N 400 -350 460 -350 {}
N 360 -430 620 -430 {}
N 620 -430 620 -620 {}
N 620 -620 860 -620 {}
N 860 -620 860 -500 {}
N 620 -430 620 -400 {}
N 760 -500 710 -500 {}
N 960 -500 1010 -500 {}
N 760 -530 760 -560 {}
N 960 -530 960 -560 {}
N 800 -500 860 -500 {}
N 860 -500 920 -500 {}
N 760 -470 760 -340 {}
N 760 -340 760 -290 {}
N 620 -340 760 -340 {}
N 740 -260 710 -260 {}
N 740 -180 710 -180 {}
N 740 -100 710 -100 {}
N 740 -20 710 -20 {}
N 740 60 710 60 {}
N 740 140 710 140 {}
N 760 -230 760 -210 {}
N 760 -150 760 -130 {}
N 760 -70 760 -50 {}
N 760 10 760 30 {}
N 760 90 760 110 {}
N 710 -260 710 140 {}
N 710 140 710 200 {}
N 760 170 760 200 {}
N 620 -340 620 -60 {}
N 620 -60 -80 -60 {}
N -80 -60 -80 -350 {}
N -80 -350 60 -350 {}
N 960 0 1010 0 {}
N 960 30 960 60 {}
N 960 -470 960 -60 {}
N 960 -60 960 -30 {}
N 920 0 890 0 {}
N 890 0 890 -60 {}
N 890 -60 960 -60 {}
N 890 0 890 120 {}
N 1160 -360 1210 -360 {}
N 1340 -480 1390 -480 {}
N 1160 -330 1160 -300 {}
N 1340 -450 1340 -420 {}
N 1340 -510 1340 -540 {}
N 1120 -360 1090 -360 {}
N 1090 -360 1090 -420 {}
N 1090 -420 1160 -420 {}
N 1160 -390 1160 -420 {}
N 1160 -420 1160 -480 {}
N 1160 -480 1300 -480 {}
N 1160 -480 1160 -520 {}
N 1160 -520 1120 -520 {}
N 1450 -200 1500 -200 {}
N 1450 0 1500 0 {}
N 1410 -200 1380 -200 {}
N 1450 30 1450 60 {}
N 1450 -170 1450 -30 {}
N 1450 -230 1450 -700 {}
N 1410 0 1380 0 {}
N 1380 0 1380 120 {}
N 1700 -200 1650 -200 {}
N 2340 -200 2390 -200 {}
N 2020 0 2070 0 {}
N 2020 30 2020 60 {}
N 1700 -170 1700 -100 {}
N 1700 -100 2020 -100 {}
N 2020 -100 2340 -100 {}
N 2340 -100 2340 -170 {}
N 2020 -30 2020 -100 {}
N 1980 0 1950 0 {}
N 1950 0 1950 120 {}
N 1940 -480 1990 -480 {}
N 1940 -360 1990 -360 {}
N 1940 -330 1940 -300 {}
N 1900 -480 1870 -480 {}
N 1870 -480 1870 -360 {}
N 1870 -360 1900 -360 {}
N 1940 -450 1940 -390 {}
N 2180 -480 2230 -480 {}
N 2180 -360 2230 -360 {}
N 2180 -330 2180 -300 {}
N 2140 -480 2110 -480 {}
N 2110 -480 2110 -360 {}
N 2110 -360 2140 -360 {}
N 2180 -450 2180 -390 {}
N 1870 -420 1820 -420 {}
N 1940 -420 2040 -420 {}
N 2040 -420 2110 -420 {}
N 2040 -420 2040 -200 {}
N 2040 -200 1740 -200 {}
N 2180 -420 2300 -420 {}
N 2300 -420 2300 -200 {}
N 1700 -230 1700 -700 {}
N 2340 -230 2340 -640 {}
N 2550 -200 2500 -200 {}
N 3190 -200 3240 -200 {}
N 2870 0 2920 0 {}
N 2870 30 2870 60 {}
N 2550 -170 2550 -100 {}
N 2550 -100 2870 -100 {}
N 2870 -100 3190 -100 {}
N 3190 -100 3190 -170 {}
N 2870 -30 2870 -100 {}
N 2830 0 2800 0 {}
N 2800 0 2800 120 {}
N 2790 -480 2840 -480 {}
N 2790 -360 2840 -360 {}
N 2790 -330 2790 -300 {}
N 2750 -480 2720 -480 {}
N 2720 -480 2720 -360 {}
N 2720 -360 2750 -360 {}
N 2790 -450 2790 -390 {}
N 3030 -480 3080 -480 {}
N 3030 -360 3080 -360 {}
N 3030 -330 3030 -300 {}
N 2990 -480 2960 -480 {}
N 2960 -480 2960 -360 {}
N 2960 -360 2990 -360 {}
N 3030 -450 3030 -390 {}
N 2720 -420 2670 -420 {}
N 2790 -420 2890 -420 {}
N 2890 -420 2960 -420 {}
N 2890 -420 2890 -200 {}
N 2890 -200 2590 -200 {}
N 3030 -420 3150 -420 {}
N 3150 -420 3150 -200 {}
N 2550 -230 2550 -700 {}
N 3190 -230 3190 -640 {}
N 3400 -200 3350 -200 {}
N 4040 -200 4090 -200 {}
N 3720 0 3770 0 {}
N 3720 30 3720 60 {}
N 3400 -170 3400 -100 {}
N 3400 -100 3720 -100 {}
N 3720 -100 4040 -100 {}
N 4040 -100 4040 -170 {}
N 3720 -30 3720 -100 {}
N 3680 0 3650 0 {}
N 3650 0 3650 120 {}
N 3640 -480 3690 -480 {}
N 3640 -360 3690 -360 {}
N 3640 -330 3640 -300 {}
N 3600 -480 3570 -480 {}
N 3570 -480 3570 -360 {}
N 3570 -360 3600 -360 {}
N 3640 -450 3640 -390 {}
N 3880 -480 3930 -480 {}
N 3880 -360 3930 -360 {}
N 3880 -330 3880 -300 {}
N 3840 -480 3810 -480 {}
N 3810 -480 3810 -360 {}
N 3810 -360 3840 -360 {}
N 3880 -450 3880 -390 {}
N 3570 -420 3520 -420 {}
N 3640 -420 3740 -420 {}
N 3740 -420 3810 -420 {}
N 3740 -420 3740 -200 {}
N 3740 -200 3440 -200 {}
N 3880 -420 4000 -420 {}
N 4000 -420 4000 -200 {}
N 3400 -230 3400 -700 {}
N 4040 -230 4040 -640 {}
N 4250 -200 4200 -200 {}
N 4890 -200 4940 -200 {}
N 4570 0 4620 0 {}
N 4570 30 4570 60 {}
N 4250 -170 4250 -100 {}
N 4250 -100 4570 -100 {}
N 4570 -100 4890 -100 {}
N 4890 -100 4890 -170 {}
N 4570 -30 4570 -100 {}
N 4530 0 4500 0 {}
N 4500 0 4500 120 {}
N 4490 -480 4540 -480 {}
N 4490 -360 4540 -360 {}
N 4490 -330 4490 -300 {}
N 4450 -480 4420 -480 {}
N 4420 -480 4420 -360 {}
N 4420 -360 4450 -360 {}
N 4490 -450 4490 -390 {}
N 4730 -480 4780 -480 {}
N 4730 -360 4780 -360 {}
N 4730 -330 4730 -300 {}
N 4690 -480 4660 -480 {}
N 4660 -480 4660 -360 {}
N 4660 -360 4690 -360 {}
N 4730 -450 4730 -390 {}
N 4420 -420 4370 -420 {}
N 4490 -420 4590 -420 {}
N 4590 -420 4660 -420 {}
N 4590 -420 4590 -200 {}
N 4590 -200 4290 -200 {}
N 4730 -420 4850 -420 {}
N 4850 -420 4850 -200 {}
N 4250 -230 4250 -700 {}
N 4890 -230 4890 -640 {}
N 5100 -200 5050 -200 {}
N 5740 -200 5790 -200 {}
N 5420 0 5470 0 {}
N 5420 30 5420 60 {}
N 5100 -170 5100 -100 {}
N 5100 -100 5420 -100 {}
N 5420 -100 5740 -100 {}
N 5740 -100 5740 -170 {}
N 5420 -30 5420 -100 {}
N 5380 0 5350 0 {}
N 5350 0 5350 120 {}
N 5340 -480 5390 -480 {}
N 5340 -360 5390 -360 {}
N 5340 -330 5340 -300 {}
N 5300 -480 5270 -480 {}
N 5270 -480 5270 -360 {}
N 5270 -360 5300 -360 {}
N 5340 -450 5340 -390 {}
N 5580 -480 5630 -480 {}
N 5580 -360 5630 -360 {}
N 5580 -330 5580 -300 {}
N 5540 -480 5510 -480 {}
N 5510 -480 5510 -360 {}
N 5510 -360 5540 -360 {}
N 5580 -450 5580 -390 {}
N 5270 -420 5220 -420 {}
N 5340 -420 5440 -420 {}
N 5440 -420 5510 -420 {}
N 5440 -420 5440 -200 {}
N 5440 -200 5140 -200 {}
N 5580 -420 5700 -420 {}
N 5700 -420 5700 -200 {}
N 5100 -230 5100 -700 {}
N 5740 -230 5740 -640 {}
N 5950 -200 5900 -200 {}
N 6590 -200 6640 -200 {}
N 6270 0 6320 0 {}
N 6270 30 6270 60 {}
N 5950 -170 5950 -100 {}
N 5950 -100 6270 -100 {}
N 6270 -100 6590 -100 {}
N 6590 -100 6590 -170 {}
N 6270 -30 6270 -100 {}
N 6230 0 6200 0 {}
N 6200 0 6200 120 {}
N 6190 -480 6240 -480 {}
N 6190 -360 6240 -360 {}
N 6190 -330 6190 -300 {}
N 6150 -480 6120 -480 {}
N 6120 -480 6120 -360 {}
N 6120 -360 6150 -360 {}
N 6190 -450 6190 -390 {}
N 6430 -480 6480 -480 {}
N 6430 -360 6480 -360 {}
N 6430 -330 6430 -300 {}
N 6390 -480 6360 -480 {}
N 6360 -480 6360 -360 {}
N 6360 -360 6390 -360 {}
N 6430 -450 6430 -390 {}
N 6120 -420 6070 -420 {}
N 6190 -420 6290 -420 {}
N 6290 -420 6360 -420 {}
N 6290 -420 6290 -200 {}
N 6290 -200 5990 -200 {}
N 6430 -420 6550 -420 {}
N 6550 -420 6550 -200 {}
N 5950 -230 5950 -260 {}
N 6590 -230 6590 -700 {}
N 1450 -700 1700 -700 {}
N 1700 -700 2550 -700 {}
N 2550 -700 3400 -700 {}
N 3400 -700 4250 -700 {}
N 4250 -700 5100 -700 {}
N 5100 -700 6590 -700 {}
N 6590 -700 6690 -700 {}
N 1600 -640 2340 -640 {}
N 2340 -640 3190 -640 {}
N 3190 -640 4040 -640 {}
N 4040 -640 4890 -640 {}
N 4890 -640 5740 -640 {}
N 890 120 1380 120 {}
N 1380 120 1950 120 {}
N 1950 120 2800 120 {}
N 2800 120 3650 120 {}
N 3650 120 4500 120 {}
N 4500 120 5350 120 {}
N 5350 120 6200 120 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 120 -500 0 1 {name=MOL1 W=2 L=2 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 340 -500 0 0 {name=MOL2 W=2 L=2 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet_01v8.sym} 80 -350 0 0 {name=MO1 W=4 L=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet_01v8.sym} 380 -350 0 1 {name=MO2 W=4 L=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet_01v8.sym} 210 -180 0 0 {name=MOT W=1 L=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet_01v8.sym} 90 -180 0 1 {name=MOB W=1 L=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/cap_mim_m3_1.sym} 620 -370 0 0 {name=CO model=cap_mim_m3_1 W=32 L=32 MF=1 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 780 -500 0 1 {name=MX[12:0] W=2 L=4 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 940 -500 0 0 {name=MXC[4:0] W=2 L=4 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/res_high_po.sym} 760 -260 2 1 {name=RX0 W=0.35 L=460.0 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 760 -180 2 1 {name=RX1 W=0.35 L=460.0 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 760 -100 2 1 {name=RX2 W=0.35 L=460.0 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 760 -20 2 1 {name=RX3 W=0.35 L=460.0 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 760 60 2 1 {name=RX4 W=0.35 L=460.0 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 760 140 2 1 {name=RX5 W=0.35 L=460.0 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/nfet_01v8.sym} 940 0 0 0 {name=MD[63:0] W=1 L=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet_01v8.sym} 1140 -360 0 0 {name=MC1 W=1 L=8 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet_01v8.sym} 1320 -480 0 0 {name=MCD W=10 L=10 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1430 -200 0 0 {name=MSF W=0.42 L=0.5 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet_01v8.sym} 1430 0 0 0 {name=MUF W=1 L=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1720 -200 0 1 {name=MSP0 W=0.42 L=0.5 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2320 -200 0 0 {name=MSN0 W=0.42 L=0.5 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet_01v8.sym} 2000 0 0 0 {name=MU0 W=1 L=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1920 -480 0 0 {name=MIP0 W=0.84 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet_01v8.sym} 1920 -360 0 0 {name=MIN0 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2160 -480 0 0 {name=MJP0 W=0.84 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2160 -360 0 0 {name=MJN0 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2570 -200 0 1 {name=MSP1 W=0.42 L=0.5 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3170 -200 0 0 {name=MSN1 W=0.42 L=0.5 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet_01v8.sym} 2850 0 0 0 {name=MU1[1:0] W=1 L=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2770 -480 0 0 {name=MIP1 W=0.84 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet_01v8.sym} 2770 -360 0 0 {name=MIN1 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3010 -480 0 0 {name=MJP1 W=0.84 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3010 -360 0 0 {name=MJN1 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3420 -200 0 1 {name=MSP2 W=0.42 L=0.5 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 4020 -200 0 0 {name=MSN2 W=0.42 L=0.5 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet_01v8.sym} 3700 0 0 0 {name=MU2[3:0] W=1 L=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3620 -480 0 0 {name=MIP2 W=0.84 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet_01v8.sym} 3620 -360 0 0 {name=MIN2 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3860 -480 0 0 {name=MJP2 W=0.84 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3860 -360 0 0 {name=MJN2 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 4270 -200 0 1 {name=MSP3 W=0.42 L=0.5 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 4870 -200 0 0 {name=MSN3 W=0.42 L=0.5 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet_01v8.sym} 4550 0 0 0 {name=MU3[7:0] W=1 L=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 4470 -480 0 0 {name=MIP3 W=0.84 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet_01v8.sym} 4470 -360 0 0 {name=MIN3 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 4710 -480 0 0 {name=MJP3 W=0.84 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 4710 -360 0 0 {name=MJN3 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 5120 -200 0 1 {name=MSP4 W=0.42 L=0.5 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 5720 -200 0 0 {name=MSN4 W=0.42 L=0.5 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet_01v8.sym} 5400 0 0 0 {name=MU4[15:0] W=1 L=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 5320 -480 0 0 {name=MIP4 W=0.84 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet_01v8.sym} 5320 -360 0 0 {name=MIN4 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 5560 -480 0 0 {name=MJP4 W=0.84 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 5560 -360 0 0 {name=MJN4 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 5970 -200 0 1 {name=MSC2 W=0.42 L=0.5 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 6570 -200 0 0 {name=MSC1 W=0.42 L=0.5 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet_01v8.sym} 6250 0 0 0 {name=MUC W=1 L=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 6170 -480 0 0 {name=MICP W=0.84 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet_01v8.sym} 6170 -360 0 0 {name=MICN W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 6410 -480 0 0 {name=MJCP W=0.84 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 6410 -360 0 0 {name=MJCN W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 50 -500 0 0 {name=l1 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 410 -500 0 1 {name=l2 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 150 -350 0 1 {name=l3 sig_type=std_logic lab=vss}
C {lab_pin.sym} 310 -350 0 0 {name=l4 sig_type=std_logic lab=vss}
C {lab_pin.sym} 280 -180 0 1 {name=l5 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 -180 0 0 {name=l6 sig_type=std_logic lab=vss}
C {lab_pin.sym} 100 -560 0 0 {name=l7 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 360 -560 0 1 {name=l8 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 230 -120 0 1 {name=l9 sig_type=std_logic lab=vss}
C {lab_pin.sym} 70 -120 0 0 {name=l10 sig_type=std_logic lab=vss}
C {lab_wire.sym} 100 -410 0 0 {name=l11 sig_type=std_logic lab=o1}
C {lab_wire.sym} 300 -280 0 1 {name=l12 sig_type=std_logic lab=otail}
C {lab_wire.sym} 470 -430 0 1 {name=l13 sig_type=std_logic lab=oout}
C {lab_pin.sym} 710 -500 0 0 {name=l14 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1010 -500 0 1 {name=l15 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 760 -560 0 0 {name=l16 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 960 -560 0 1 {name=l17 sig_type=std_logic lab=vdd}
C {lab_wire.sym} 760 -400 0 1 {name=l18 sig_type=std_logic lab=x}
C {lab_pin.sym} 710 200 0 0 {name=l19 sig_type=std_logic lab=vss}
C {lab_pin.sym} 760 200 0 1 {name=l20 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1010 0 0 1 {name=l21 sig_type=std_logic lab=vss}
C {lab_pin.sym} 960 60 0 1 {name=l22 sig_type=std_logic lab=vss}
C {lab_wire.sym} 960 -200 0 1 {name=l23 sig_type=std_logic lab=ifl}
C {lab_pin.sym} 1210 -360 0 1 {name=l24 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1390 -480 0 1 {name=l25 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1160 -300 0 1 {name=l26 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1340 -420 0 1 {name=l27 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1340 -540 0 1 {name=l28 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1500 -200 0 1 {name=l29 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1500 0 0 1 {name=l30 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1380 -200 0 0 {name=l31 sig_type=std_logic lab=icas}
C {lab_pin.sym} 1450 60 0 1 {name=l32 sig_type=std_logic lab=vss}
C {lab_wire.sym} 1450 -100 0 1 {name=l33 sig_type=std_logic lab=fix}
C {lab_pin.sym} 1650 -200 0 0 {name=l34 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2390 -200 0 1 {name=l35 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2070 0 0 1 {name=l36 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2020 60 0 1 {name=l37 sig_type=std_logic lab=vss}
C {lab_wire.sym} 1860 -100 0 1 {name=l38 sig_type=std_logic lab=bit0}
C {lab_pin.sym} 1990 -480 0 1 {name=l39 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1990 -360 0 1 {name=l40 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1940 -540 0 1 {name=l41 sig_type=std_logic lab=icas}
C {lab_pin.sym} 1940 -300 0 1 {name=l42 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2230 -480 0 1 {name=l43 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2230 -360 0 1 {name=l44 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2180 -540 0 1 {name=l45 sig_type=std_logic lab=icas}
C {lab_pin.sym} 2180 -300 0 1 {name=l46 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2500 -200 0 0 {name=l47 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3240 -200 0 1 {name=l48 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2920 0 0 1 {name=l49 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2870 60 0 1 {name=l50 sig_type=std_logic lab=vss}
C {lab_wire.sym} 2710 -100 0 1 {name=l51 sig_type=std_logic lab=bit1}
C {lab_pin.sym} 2840 -480 0 1 {name=l52 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2840 -360 0 1 {name=l53 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2790 -540 0 1 {name=l54 sig_type=std_logic lab=icas}
C {lab_pin.sym} 2790 -300 0 1 {name=l55 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3080 -480 0 1 {name=l56 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 3080 -360 0 1 {name=l57 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3030 -540 0 1 {name=l58 sig_type=std_logic lab=icas}
C {lab_pin.sym} 3030 -300 0 1 {name=l59 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3350 -200 0 0 {name=l60 sig_type=std_logic lab=vss}
C {lab_pin.sym} 4090 -200 0 1 {name=l61 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3770 0 0 1 {name=l62 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3720 60 0 1 {name=l63 sig_type=std_logic lab=vss}
C {lab_wire.sym} 3560 -100 0 1 {name=l64 sig_type=std_logic lab=bit2}
C {lab_pin.sym} 3690 -480 0 1 {name=l65 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 3690 -360 0 1 {name=l66 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3640 -540 0 1 {name=l67 sig_type=std_logic lab=icas}
C {lab_pin.sym} 3640 -300 0 1 {name=l68 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3930 -480 0 1 {name=l69 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 3930 -360 0 1 {name=l70 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3880 -540 0 1 {name=l71 sig_type=std_logic lab=icas}
C {lab_pin.sym} 3880 -300 0 1 {name=l72 sig_type=std_logic lab=vss}
C {lab_pin.sym} 4200 -200 0 0 {name=l73 sig_type=std_logic lab=vss}
C {lab_pin.sym} 4940 -200 0 1 {name=l74 sig_type=std_logic lab=vss}
C {lab_pin.sym} 4620 0 0 1 {name=l75 sig_type=std_logic lab=vss}
C {lab_pin.sym} 4570 60 0 1 {name=l76 sig_type=std_logic lab=vss}
C {lab_wire.sym} 4410 -100 0 1 {name=l77 sig_type=std_logic lab=bit3}
C {lab_pin.sym} 4540 -480 0 1 {name=l78 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 4540 -360 0 1 {name=l79 sig_type=std_logic lab=vss}
C {lab_pin.sym} 4490 -540 0 1 {name=l80 sig_type=std_logic lab=icas}
C {lab_pin.sym} 4490 -300 0 1 {name=l81 sig_type=std_logic lab=vss}
C {lab_pin.sym} 4780 -480 0 1 {name=l82 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 4780 -360 0 1 {name=l83 sig_type=std_logic lab=vss}
C {lab_pin.sym} 4730 -540 0 1 {name=l84 sig_type=std_logic lab=icas}
C {lab_pin.sym} 4730 -300 0 1 {name=l85 sig_type=std_logic lab=vss}
C {lab_pin.sym} 5050 -200 0 0 {name=l86 sig_type=std_logic lab=vss}
C {lab_pin.sym} 5790 -200 0 1 {name=l87 sig_type=std_logic lab=vss}
C {lab_pin.sym} 5470 0 0 1 {name=l88 sig_type=std_logic lab=vss}
C {lab_pin.sym} 5420 60 0 1 {name=l89 sig_type=std_logic lab=vss}
C {lab_wire.sym} 5260 -100 0 1 {name=l90 sig_type=std_logic lab=bit4}
C {lab_pin.sym} 5390 -480 0 1 {name=l91 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 5390 -360 0 1 {name=l92 sig_type=std_logic lab=vss}
C {lab_pin.sym} 5340 -540 0 1 {name=l93 sig_type=std_logic lab=icas}
C {lab_pin.sym} 5340 -300 0 1 {name=l94 sig_type=std_logic lab=vss}
C {lab_pin.sym} 5630 -480 0 1 {name=l95 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 5630 -360 0 1 {name=l96 sig_type=std_logic lab=vss}
C {lab_pin.sym} 5580 -540 0 1 {name=l97 sig_type=std_logic lab=icas}
C {lab_pin.sym} 5580 -300 0 1 {name=l98 sig_type=std_logic lab=vss}
C {lab_pin.sym} 5900 -200 0 0 {name=l99 sig_type=std_logic lab=vss}
C {lab_pin.sym} 6640 -200 0 1 {name=l100 sig_type=std_logic lab=vss}
C {lab_pin.sym} 6320 0 0 1 {name=l101 sig_type=std_logic lab=vss}
C {lab_pin.sym} 6270 60 0 1 {name=l102 sig_type=std_logic lab=vss}
C {lab_wire.sym} 6110 -100 0 1 {name=l103 sig_type=std_logic lab=calunit}
C {lab_pin.sym} 6240 -480 0 1 {name=l104 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 6240 -360 0 1 {name=l105 sig_type=std_logic lab=vss}
C {lab_pin.sym} 6190 -540 0 1 {name=l106 sig_type=std_logic lab=icas}
C {lab_pin.sym} 6190 -300 0 1 {name=l107 sig_type=std_logic lab=vss}
C {lab_pin.sym} 6480 -480 0 1 {name=l108 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 6480 -360 0 1 {name=l109 sig_type=std_logic lab=vss}
C {lab_pin.sym} 6430 -540 0 1 {name=l110 sig_type=std_logic lab=icas}
C {lab_pin.sym} 6430 -300 0 1 {name=l111 sig_type=std_logic lab=vss}
C {lab_pin.sym} 5950 -260 0 1 {name=l112 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1940 -510 0 1 {name=l900 sig_type=std_logic lab=stk0}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1920 -1040 0 0 {name=MIP0S W=0.84 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1940 -1070 0 1 {name=l901 sig_type=std_logic lab=icas}
C {lab_pin.sym} 1940 -1010 0 1 {name=l902 sig_type=std_logic lab=stk0}
C {lab_pin.sym} 1900 -1040 0 0 {name=l903 sig_type=std_logic lab=trim0}
C {lab_pin.sym} 1940 -1040 0 1 {name=l904 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2790 -510 0 1 {name=l905 sig_type=std_logic lab=stk1}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2770 -1040 0 0 {name=MIP1S W=0.84 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2790 -1070 0 1 {name=l906 sig_type=std_logic lab=icas}
C {lab_pin.sym} 2790 -1010 0 1 {name=l907 sig_type=std_logic lab=stk1}
C {lab_pin.sym} 2750 -1040 0 0 {name=l908 sig_type=std_logic lab=trim1}
C {lab_pin.sym} 2790 -1040 0 1 {name=l909 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 3640 -510 0 1 {name=l910 sig_type=std_logic lab=stk2}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3620 -1040 0 0 {name=MIP2S W=0.84 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 3640 -1070 0 1 {name=l911 sig_type=std_logic lab=icas}
C {lab_pin.sym} 3640 -1010 0 1 {name=l912 sig_type=std_logic lab=stk2}
C {lab_pin.sym} 3600 -1040 0 0 {name=l913 sig_type=std_logic lab=trim2}
C {lab_pin.sym} 3640 -1040 0 1 {name=l914 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 4490 -510 0 1 {name=l915 sig_type=std_logic lab=stk3}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 4470 -1040 0 0 {name=MIP3S W=0.84 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 4490 -1070 0 1 {name=l916 sig_type=std_logic lab=icas}
C {lab_pin.sym} 4490 -1010 0 1 {name=l917 sig_type=std_logic lab=stk3}
C {lab_pin.sym} 4450 -1040 0 0 {name=l918 sig_type=std_logic lab=trim3}
C {lab_pin.sym} 4490 -1040 0 1 {name=l919 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 5340 -510 0 1 {name=l920 sig_type=std_logic lab=stk4}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 5320 -1040 0 0 {name=MIP4S W=0.84 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 5340 -1070 0 1 {name=l921 sig_type=std_logic lab=icas}
C {lab_pin.sym} 5340 -1010 0 1 {name=l922 sig_type=std_logic lab=stk4}
C {lab_pin.sym} 5300 -1040 0 0 {name=l923 sig_type=std_logic lab=trim4}
C {lab_pin.sym} 5340 -1040 0 1 {name=l924 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2180 -510 0 1 {name=l925 sig_type=std_logic lab=stk5}
C {lab_pin.sym} 2140 -480 0 0 {name=l926 sig_type=std_logic lab=on0}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2160 -1040 0 0 {name=MJP0S W=0.84 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2180 -1070 0 1 {name=l927 sig_type=std_logic lab=icas}
C {lab_pin.sym} 2180 -1010 0 1 {name=l928 sig_type=std_logic lab=stk5}
C {lab_pin.sym} 2140 -1040 0 0 {name=l929 sig_type=std_logic lab=on0}
C {lab_pin.sym} 2180 -1040 0 1 {name=l930 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 3030 -510 0 1 {name=l931 sig_type=std_logic lab=stk6}
C {lab_pin.sym} 2990 -480 0 0 {name=l932 sig_type=std_logic lab=on1}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3010 -1040 0 0 {name=MJP1S W=0.84 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 3030 -1070 0 1 {name=l933 sig_type=std_logic lab=icas}
C {lab_pin.sym} 3030 -1010 0 1 {name=l934 sig_type=std_logic lab=stk6}
C {lab_pin.sym} 2990 -1040 0 0 {name=l935 sig_type=std_logic lab=on1}
C {lab_pin.sym} 3030 -1040 0 1 {name=l936 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 3880 -510 0 1 {name=l937 sig_type=std_logic lab=stk7}
C {lab_pin.sym} 3840 -480 0 0 {name=l938 sig_type=std_logic lab=on2}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3860 -1040 0 0 {name=MJP2S W=0.84 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 3880 -1070 0 1 {name=l939 sig_type=std_logic lab=icas}
C {lab_pin.sym} 3880 -1010 0 1 {name=l940 sig_type=std_logic lab=stk7}
C {lab_pin.sym} 3840 -1040 0 0 {name=l941 sig_type=std_logic lab=on2}
C {lab_pin.sym} 3880 -1040 0 1 {name=l942 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 4730 -510 0 1 {name=l943 sig_type=std_logic lab=stk8}
C {lab_pin.sym} 4690 -480 0 0 {name=l944 sig_type=std_logic lab=on3}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 4710 -1040 0 0 {name=MJP3S W=0.84 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 4730 -1070 0 1 {name=l945 sig_type=std_logic lab=icas}
C {lab_pin.sym} 4730 -1010 0 1 {name=l946 sig_type=std_logic lab=stk8}
C {lab_pin.sym} 4690 -1040 0 0 {name=l947 sig_type=std_logic lab=on3}
C {lab_pin.sym} 4730 -1040 0 1 {name=l948 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 5580 -510 0 1 {name=l949 sig_type=std_logic lab=stk9}
C {lab_pin.sym} 5540 -480 0 0 {name=l950 sig_type=std_logic lab=on4}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 5560 -1040 0 0 {name=MJP4S W=0.84 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 5580 -1070 0 1 {name=l951 sig_type=std_logic lab=icas}
C {lab_pin.sym} 5580 -1010 0 1 {name=l952 sig_type=std_logic lab=stk9}
C {lab_pin.sym} 5540 -1040 0 0 {name=l953 sig_type=std_logic lab=on4}
C {lab_pin.sym} 5580 -1040 0 1 {name=l954 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 6190 -510 0 1 {name=l955 sig_type=std_logic lab=stk10}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 6170 -1040 0 0 {name=MICPS W=0.84 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 6190 -1070 0 1 {name=l956 sig_type=std_logic lab=icas}
C {lab_pin.sym} 6190 -1010 0 1 {name=l957 sig_type=std_logic lab=stk10}
C {lab_pin.sym} 6150 -1040 0 0 {name=l958 sig_type=std_logic lab=cal}
C {lab_pin.sym} 6190 -1040 0 1 {name=l959 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 6430 -510 0 1 {name=l960 sig_type=std_logic lab=stk11}
C {lab_pin.sym} 6390 -480 0 0 {name=l961 sig_type=std_logic lab=oncal}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 6410 -1040 0 0 {name=MJCPS W=0.84 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 6430 -1070 0 1 {name=l962 sig_type=std_logic lab=icas}
C {lab_pin.sym} 6430 -1010 0 1 {name=l963 sig_type=std_logic lab=stk11}
C {lab_pin.sym} 6390 -1040 0 0 {name=l964 sig_type=std_logic lab=oncal}
C {lab_pin.sym} 6430 -1040 0 1 {name=l965 sig_type=std_logic lab=vdd}
