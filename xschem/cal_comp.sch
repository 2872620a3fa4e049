v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Preamplifier, StrongARM latch and set-reset latch, all off with en low} 200 -820 0 0 0.3 0.3 {}
T {clock gate} 200 -470 0 0 0.25 0.25 {}
T {preamplifier, takes the latch kickback so inp and inn stay quiet} 200 90 0 0 0.25 0.25 {}
T {StrongARM latch} 1100 -150 0 0 0.25 0.25 {}
T {buffers, equal loads on on and op} 2260 -590 0 0 0.25 0.25 {}
T {set-reset latch, en low forces opb high and out low} 2760 -650 0 0 0.25 0.25 {}
T {hvt, minimum: off leakage at ff_hot} 351 -398 0 0 0.2 0.2 {}
T {same as M12} 609 -320 0 1 0.2 0.2 {}
T {minimum, logic} 351 -278 0 0 0.2 0.2 {}
T {minimum, logic} 329 -158 0 1 0.2 0.2 {}
T {W 2: drives the four reset gates} 811 -398 0 0 0.2 0.2 {}
T {W 1: drives the tail} 811 -278 0 0 0.2 0.2 {}
T {80 kohm load: gain about 6 at 4 uA a side} 535 202 0 0 0.2 0.2 {}
T {twin of R1} 875 202 0 0 0.2 0.2 {}
T {WL 8 um2: 35 fF on inp, offset sigma 4 mV} 531 400 0 0 0.2 0.2 {}
T {lvt keeps the tail up at 0.8 V input} 531 420 0 0 0.2 0.2 {}
T {twin of M34} 849 400 0 1 0.2 0.2 {}
T {40 kohm tail: about 8 uA at tt without a bias line} 705 462 0 0 0.2 0.2 {}
T {W 2: no current with en low, drop small against R3} 701 552 0 0 0.2 0.2 {}
T {MOS capacitor, about 0.2 pF:} 209 440 0 1 0.2 0.2 {}
T {soaks up the latch kickback} 209 460 0 1 0.2 0.2 {}
T {twin of M37} 1131 440 0 0 0.2 0.2 {}
T {W 1: resets node on within 1 ns} 1171 -48 0 0 0.2 0.2 {}
T {twin of M1} 1909 -48 0 1 0.2 0.2 {}
T {W 1: resets node dp within 1 ns} 1191 250 0 0 0.2 0.2 {}
T {twin of M2} 1949 250 0 1 0.2 0.2 {}
T {W 1: regeneration} 1450 -48 0 0 0.2 0.2 {}
T {twin of M3} 1671 -48 0 0 0.2 0.2 {}
T {L 0.3: less mismatch than minimum length} 1389 122 0 1 0.2 0.2 {}
T {twin of M7} 1671 122 0 0 0.2 0.2 {}
T {WL 2 um2: small kickback, its offset} 1411 252 0 0 0.2 0.2 {}
T {is divided by the preamplifier gain} 1411 272 0 0 0.2 0.2 {}
T {twin of M9} 1649 340 0 1 0.2 0.2 {}
T {L 0.5: low leakage with en low} 1541 402 0 0 0.2 0.2 {}
T {hvt, minimum: off leakage at ff_hot} 2351 -508 0 0 0.2 0.2 {}
T {hvt, minimum: off leakage at ff_hot} 2351 -28 0 0 0.2 0.2 {}
T {same as M22} 2609 50 0 1 0.2 0.2 {}
T {gate at vdd, off: same load as M23} 2609 -430 0 1 0.2 0.2 {}
T {minimum, logic} 2351 -388 0 0 0.2 0.2 {}
T {minimum, logic} 2351 92 0 0 0.2 0.2 {}
T {minimum, logic} 2329 212 0 1 0.2 0.2 {}
T {tied on: same load as M25} 2329 -268 0 1 0.2 0.2 {}
T {hvt, minimum: off leakage at ff_hot} 2951 -88 0 0 0.2 0.2 {}
T {same as M26} 2929 32 0 1 0.2 0.2 {}
T {minimum, logic} 2951 152 0 0 0.2 0.2 {}
T {minimum, logic} 3209 152 0 1 0.2 0.2 {}
T {hvt, minimum: off leakage at ff_hot} 2951 -568 0 0 0.2 0.2 {}
T {same as M30} 2929 -448 0 1 0.2 0.2 {}
T {minimum, logic} 2951 -328 0 0 0.2 0.2 {}
T {minimum, logic} 3209 -328 0 1 0.2 0.2 {}
C {iopin.sym} 0 -760 0 0 {name=p1 lab=vdd}
C {iopin.sym} 0 -730 0 0 {name=p2 lab=vss}
C {ipin.sym} 400 370 0 0 {name=p5 lab=inp}
C {ipin.sym} 960 370 0 1 {name=p6 lab=inn}
C {ipin.sym} 200 -290 0 0 {name=p4 lab=clk}
C {ipin.sym} 60 -700 0 0 {name=p3 lab=en}
C {opin.sym} 3560 300 0 0 {name=p7 lab=out}
N 340 -380 340 -410 {}
N 620 -380 620 -410 {}
N 340 -80 340 -50 {}
N 340 -350 370 -350 {}
N 620 -350 590 -350 {}
N 340 -230 370 -230 {}
N 340 -110 310 -110 {}
N 660 -350 680 -350 {}
N 380 -110 400 -110 {}
N 300 -350 300 -290 {}
N 300 -290 300 -230 {}
N 340 -320 340 -290 {}
N 340 -290 340 -260 {}
N 340 -290 620 -290 {}
N 620 -290 620 -320 {}
N 340 -200 340 -140 {}
N 200 -290 300 -290 {}
N 800 -380 800 -410 {}
N 800 -200 800 -170 {}
N 800 -350 830 -350 {}
N 800 -230 830 -230 {}
N 760 -350 760 -290 {}
N 760 -290 760 -230 {}
N 800 -320 800 -290 {}
N 800 -290 800 -260 {}
N 620 -290 760 -290 {}
N 800 -290 880 -290 {}
N 520 220 520 190 {}
N 860 220 860 190 {}
N 500 250 470 250 {}
N 840 250 810 250 {}
N 520 370 550 370 {}
N 860 370 830 370 {}
N 520 280 520 310 {}
N 520 310 520 340 {}
N 860 280 860 310 {}
N 860 310 860 340 {}
N 480 370 400 370 {}
N 900 370 960 370 {}
N 520 400 520 450 {}
N 520 450 690 450 {}
N 690 450 860 450 {}
N 860 450 860 400 {}
N 690 450 690 480 {}
N 670 510 640 510 {}
N 690 540 690 570 {}
N 650 600 630 600 {}
N 690 600 720 600 {}
N 690 630 690 660 {}
N 1400 0 1370 0 {}
N 1400 170 1370 170 {}
N 1400 310 1430 310 {}
N 1660 0 1690 0 {}
N 1660 170 1690 170 {}
N 1660 310 1630 310 {}
N 1400 -30 1400 -60 {}
N 1660 -30 1660 -60 {}
N 1400 30 1400 80 {}
N 1400 80 1400 110 {}
N 1400 110 1400 140 {}
N 1660 30 1660 50 {}
N 1660 50 1660 80 {}
N 1660 80 1660 140 {}
N 1400 200 1400 240 {}
N 1400 240 1400 280 {}
N 1660 200 1660 240 {}
N 1660 240 1660 280 {}
N 1440 0 1440 50 {}
N 1440 50 1440 170 {}
N 1620 0 1620 110 {}
N 1620 110 1620 170 {}
N 1440 50 1660 50 {}
N 1400 110 1620 110 {}
N 1400 340 1400 370 {}
N 1400 370 1530 370 {}
N 1530 370 1660 370 {}
N 1660 370 1660 340 {}
N 1530 370 1530 420 {}
N 1490 450 1470 450 {}
N 1530 450 1560 450 {}
N 1530 480 1530 510 {}
N 1120 0 1100 0 {}
N 1160 0 1190 0 {}
N 1160 -30 1160 -60 {}
N 1140 210 1120 210 {}
N 1180 210 1210 210 {}
N 1180 180 1180 150 {}
N 1960 0 1980 0 {}
N 1920 0 1890 0 {}
N 1920 -30 1920 -60 {}
N 2000 210 2020 210 {}
N 1960 210 1930 210 {}
N 1960 180 1960 150 {}
N 1160 30 1160 80 {}
N 1400 80 1160 80 {}
N 1160 80 1000 80 {}
N 1180 240 1400 240 {}
N 1920 30 1920 80 {}
N 1960 240 1660 240 {}
N 2340 -10 2340 -40 {}
N 2620 -10 2620 -40 {}
N 2340 290 2340 320 {}
N 2340 20 2370 20 {}
N 2620 20 2590 20 {}
N 2340 140 2370 140 {}
N 2340 260 2310 260 {}
N 2660 20 2680 20 {}
N 2380 260 2400 260 {}
N 2300 20 2300 80 {}
N 2300 80 2300 140 {}
N 2340 50 2340 80 {}
N 2340 80 2340 110 {}
N 2340 80 2620 80 {}
N 2620 80 2620 50 {}
N 2340 170 2340 230 {}
N 1660 80 1920 80 {}
N 1920 80 2300 80 {}
N 2340 -490 2340 -520 {}
N 2620 -490 2620 -520 {}
N 2340 -190 2340 -160 {}
N 2340 -460 2370 -460 {}
N 2620 -460 2590 -460 {}
N 2340 -340 2370 -340 {}
N 2340 -220 2310 -220 {}
N 2660 -460 2680 -460 {}
N 2380 -220 2400 -220 {}
N 2300 -460 2300 -400 {}
N 2300 -400 2300 -340 {}
N 2340 -430 2340 -400 {}
N 2340 -400 2340 -370 {}
N 2340 -400 2620 -400 {}
N 2620 -400 2620 -430 {}
N 2340 -310 2340 -250 {}
N 1000 80 1000 -400 {}
N 1000 -400 2300 -400 {}
N 2940 -550 2940 -580 {}
N 2940 -250 2940 -220 {}
N 3220 -250 3220 -220 {}
N 2940 -520 2970 -520 {}
N 2940 -400 2910 -400 {}
N 2940 -280 2970 -280 {}
N 3220 -280 3190 -280 {}
N 2940 -490 2940 -430 {}
N 2900 -520 2800 -520 {}
N 2800 -520 2800 -400 {}
N 2800 -400 2800 -280 {}
N 2800 -280 2900 -280 {}
N 2980 -400 3260 -400 {}
N 3260 -400 3260 -280 {}
N 2940 -370 2940 -340 {}
N 2940 -340 2940 -310 {}
N 2940 -340 3080 -340 {}
N 3080 -340 3220 -340 {}
N 3220 -340 3220 -310 {}
N 2940 -70 2940 -100 {}
N 2940 230 2940 260 {}
N 3220 230 3220 260 {}
N 2940 -40 2970 -40 {}
N 2940 80 2910 80 {}
N 2940 200 2970 200 {}
N 3220 200 3190 200 {}
N 2940 -10 2940 50 {}
N 2900 -40 2800 -40 {}
N 2800 -40 2800 80 {}
N 2800 80 2800 200 {}
N 2800 200 2900 200 {}
N 2980 80 3260 80 {}
N 3260 80 3260 200 {}
N 2940 110 2940 140 {}
N 2940 140 2940 170 {}
N 2940 140 3080 140 {}
N 3080 140 3220 140 {}
N 3220 140 3220 170 {}
N 2620 -400 2800 -400 {}
N 2620 80 2800 80 {}
N 3080 -340 3080 -160 {}
N 3080 -160 3360 -160 {}
N 3360 -160 3360 80 {}
N 3360 80 3260 80 {}
N 3080 140 3080 300 {}
N 3080 300 3460 300 {}
N 3460 300 3460 -400 {}
N 3460 -400 3260 -400 {}
N 3460 300 3560 300 {}
N 1080 310 1080 410 {}
N 1120 380 1120 360 {}
N 1120 440 1120 470 {}
N 1120 410 1150 410 {}
N 860 310 1080 310 {}
N 1080 310 1360 310 {}
N 220 380 220 360 {}
N 220 440 220 470 {}
N 220 410 190 410 {}
N 520 310 300 310 {}
N 300 310 300 410 {}
N 300 410 300 710 {}
N 300 710 2120 710 {}
N 2120 710 2120 310 {}
N 2120 310 1700 310 {}
N 300 410 260 410 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 320 -350 0 0 {name=M12 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 640 -350 0 1 {name=M13 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet_01v8.sym} 320 -230 0 0 {name=M14 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet_01v8.sym} 360 -110 0 1 {name=M15 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 340 -410 0 0 {name=l1 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 620 -410 0 1 {name=l2 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 340 -50 0 1 {name=l3 sig_type=std_logic lab=vss}
C {lab_pin.sym} 370 -350 0 1 {name=l4 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 590 -350 0 0 {name=l5 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 370 -230 0 1 {name=l6 sig_type=std_logic lab=vss}
C {lab_pin.sym} 310 -110 0 0 {name=l7 sig_type=std_logic lab=vss}
C {lab_pin.sym} 680 -350 0 1 {name=l8 sig_type=std_logic lab=en}
C {lab_pin.sym} 400 -110 0 1 {name=l9 sig_type=std_logic lab=en}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 780 -350 0 0 {name=M16 W=2 L=0.15 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet_01v8.sym} 780 -230 0 0 {name=M17 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 800 -410 0 0 {name=l10 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 800 -170 0 0 {name=l11 sig_type=std_logic lab=vss}
C {lab_pin.sym} 830 -350 0 1 {name=l12 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 830 -230 0 1 {name=l13 sig_type=std_logic lab=vss}
C {lab_pin.sym} 880 -290 0 1 {name=l14 sig_type=std_logic lab=clki}
C {sky130_fd_pr/res_high_po.sym} 520 250 0 0 {name=R1 W=0.5 L=128 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 860 250 0 0 {name=R2 W=0.5 L=128 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 520 190 0 0 {name=l15 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 860 190 0 0 {name=l16 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 470 250 0 0 {name=l17 sig_type=std_logic lab=vss}
C {lab_pin.sym} 810 250 0 0 {name=l18 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 500 370 0 0 {name=M34 W=8 L=1 nf=2 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 880 370 0 1 {name=M35 W=8 L=1 nf=2 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 550 370 0 1 {name=l19 sig_type=std_logic lab=vss}
C {lab_pin.sym} 830 370 0 0 {name=l20 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 690 510 0 0 {name=R3 W=0.5 L=64 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 640 510 0 0 {name=l21 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 670 600 0 0 {name=M36 W=2 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 630 600 0 0 {name=l22 sig_type=std_logic lab=en}
C {lab_pin.sym} 720 600 0 1 {name=l23 sig_type=std_logic lab=vss}
C {lab_pin.sym} 690 660 0 0 {name=l24 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1420 0 0 1 {name=M3 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet_01v8.sym} 1420 170 0 1 {name=M7 W=2 L=0.3 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet_01v8.sym} 1380 310 0 0 {name=M9 W=4 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/pfet_01v8.sym} 1640 0 0 0 {name=M4 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet_01v8.sym} 1640 170 0 0 {name=M8 W=2 L=0.3 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet_01v8.sym} 1680 310 0 1 {name=M10 W=4 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1370 0 0 0 {name=l25 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1370 170 0 0 {name=l26 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1430 310 0 1 {name=l27 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1690 0 0 1 {name=l28 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1690 170 0 1 {name=l29 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1630 310 0 0 {name=l30 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1400 -60 0 1 {name=l31 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1660 -60 0 0 {name=l32 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1510 450 0 0 {name=M11 W=4 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1470 450 0 0 {name=l33 sig_type=std_logic lab=clki}
C {lab_pin.sym} 1560 450 0 1 {name=l34 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1530 510 0 0 {name=l35 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1140 0 0 0 {name=M1 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/pfet_01v8.sym} 1160 210 0 0 {name=M2 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/pfet_01v8.sym} 1940 0 0 1 {name=M5 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/pfet_01v8.sym} 1980 210 0 1 {name=M6 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1100 0 0 0 {name=l36 sig_type=std_logic lab=clki}
C {lab_pin.sym} 1190 0 0 1 {name=l37 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1160 -60 0 0 {name=l38 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1120 210 0 0 {name=l39 sig_type=std_logic lab=clki}
C {lab_pin.sym} 1210 210 0 1 {name=l40 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1180 150 0 0 {name=l41 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1980 0 0 1 {name=l42 sig_type=std_logic lab=clki}
C {lab_pin.sym} 1890 0 0 0 {name=l43 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1920 -60 0 1 {name=l44 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2020 210 0 1 {name=l45 sig_type=std_logic lab=clki}
C {lab_pin.sym} 1930 210 0 0 {name=l46 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1960 150 0 1 {name=l47 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 2320 20 0 0 {name=M22 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 2640 20 0 1 {name=M23 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet_01v8.sym} 2320 140 0 0 {name=M24 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet_01v8.sym} 2360 260 0 1 {name=M25 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2340 -40 0 0 {name=l48 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2620 -40 0 1 {name=l49 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2340 320 0 1 {name=l50 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2370 20 0 1 {name=l51 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2590 20 0 0 {name=l52 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2370 140 0 1 {name=l53 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2310 260 0 0 {name=l54 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2680 20 0 1 {name=l55 sig_type=std_logic lab=en}
C {lab_pin.sym} 2400 260 0 1 {name=l56 sig_type=std_logic lab=en}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 2320 -460 0 0 {name=M18 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 2640 -460 0 1 {name=M19 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet_01v8.sym} 2320 -340 0 0 {name=M20 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet_01v8.sym} 2360 -220 0 1 {name=M21 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2340 -520 0 0 {name=l57 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2620 -520 0 1 {name=l58 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2340 -160 0 1 {name=l59 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2370 -460 0 1 {name=l60 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2590 -460 0 0 {name=l61 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2370 -340 0 1 {name=l62 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2310 -220 0 0 {name=l63 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2680 -460 0 1 {name=l64 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2400 -220 0 1 {name=l65 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 2920 -520 0 0 {name=M30 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 2960 -400 0 1 {name=M31 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet_01v8.sym} 2920 -280 0 0 {name=M32 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet_01v8.sym} 3240 -280 0 1 {name=M33 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2940 -580 0 0 {name=l66 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2940 -220 0 0 {name=l67 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3220 -220 0 1 {name=l68 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2970 -520 0 1 {name=l69 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2910 -400 0 0 {name=l70 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2970 -280 0 1 {name=l71 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3190 -280 0 0 {name=l72 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 2920 -40 0 0 {name=M26 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 2960 80 0 1 {name=M27 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet_01v8.sym} 2920 200 0 0 {name=M28 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet_01v8.sym} 3240 200 0 1 {name=M29 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2940 -100 0 0 {name=l73 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2940 260 0 0 {name=l74 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3220 260 0 1 {name=l75 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2970 -40 0 1 {name=l76 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2910 80 0 0 {name=l77 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2970 200 0 1 {name=l78 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3190 200 0 0 {name=l79 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1100 410 0 0 {name=M38 W=5 L=5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1120 360 0 1 {name=l80 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1120 470 0 0 {name=l81 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1150 410 0 1 {name=l82 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 240 410 0 1 {name=M37 W=5 L=5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 220 360 0 1 {name=l83 sig_type=std_logic lab=vss}
C {lab_pin.sym} 220 470 0 1 {name=l84 sig_type=std_logic lab=vss}
C {lab_pin.sym} 190 410 0 0 {name=l85 sig_type=std_logic lab=vss}
