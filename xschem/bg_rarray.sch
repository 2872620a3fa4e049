v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -100 -100 0 1 {name=p1 lab=r1a}
C {iopin.sym} -100 340 0 1 {name=p2 lab=r1b}
C {iopin.sym} -100 -160 0 1 {name=p3 lab=r2a}
C {iopin.sym} 780 1060 0 0 {name=p4 lab=r2b}
C {iopin.sym} -420 1120 0 1 {name=p5 lab=b}
C {sky130_fd_pr/res_high_po.sym} 0 0 0 1 {name=R1_1 W=2 L=27 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 0 80 0 1 {name=R1_2 W=2 L=27 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 0 160 0 1 {name=R1_3 W=2 L=27 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 0 240 0 1 {name=R1_4 W=2 L=27 model=res_high_po spiceprefix=X mult=1}
N 0 30 0 50 {}
N 20 0 20 80 {lab=b}
N 0 110 0 130 {}
N 20 80 20 160 {lab=b}
N 0 190 0 210 {}
N 20 160 20 240 {lab=b}
N 0 -30 0 -100 {lab=r1a}
N -100 -100 0 -100 {lab=r1a}
N 0 270 0 340 {lab=r1b}
N -100 340 0 340 {lab=r1b}
N 20 240 20 1120 {lab=b}
C {sky130_fd_pr/res_high_po.sym} 300 0 0 0 {name=R2_1 W=2 L=27 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 300 80 0 0 {name=R2_2 W=2 L=27 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 300 160 0 0 {name=R2_3 W=2 L=27 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 300 240 0 0 {name=R2_4 W=2 L=27 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 300 320 0 0 {name=R2_5 W=2 L=27 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 300 400 0 0 {name=R2_6 W=2 L=27 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 300 480 0 0 {name=R2_7 W=2 L=27 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 300 560 0 0 {name=R2_8 W=2 L=27 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 300 640 0 0 {name=R2_9 W=2 L=27 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 300 720 0 0 {name=R2_10 W=2 L=27 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 300 800 0 0 {name=R2_11 W=2 L=27 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 300 880 0 0 {name=R2_12 W=2 L=27 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 300 960 0 0 {name=R2_13 W=2 L=27 model=res_high_po spiceprefix=X mult=1}
N 300 30 300 50 {}
N 280 0 280 80 {lab=b}
N 300 110 300 130 {}
N 280 80 280 160 {lab=b}
N 300 190 300 210 {}
N 280 160 280 240 {lab=b}
N 300 270 300 290 {}
N 280 240 280 320 {lab=b}
N 300 350 300 370 {}
N 280 320 280 400 {lab=b}
N 300 430 300 450 {}
N 280 400 280 480 {lab=b}
N 300 510 300 530 {}
N 280 480 280 560 {lab=b}
N 300 590 300 610 {}
N 280 560 280 640 {lab=b}
N 300 670 300 690 {}
N 280 640 280 720 {lab=b}
N 300 750 300 770 {}
N 280 720 280 800 {lab=b}
N 300 830 300 850 {}
N 280 800 280 880 {lab=b}
N 300 910 300 930 {}
N 280 880 280 960 {lab=b}
C {sky130_fd_pr/res_high_po.sym} 500 960 0 0 {name=R2_14 W=2 L=27 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 500 880 0 0 {name=R2_15 W=2 L=27 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 500 800 0 0 {name=R2_16 W=2 L=27 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 500 720 0 0 {name=R2_17 W=2 L=27 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 500 640 0 0 {name=R2_18 W=2 L=27 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 500 560 0 0 {name=R2_19 W=2 L=27 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 500 480 0 0 {name=R2_20 W=2 L=27 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 500 400 0 0 {name=R2_21 W=2 L=27 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 500 320 0 0 {name=R2_22 W=2 L=27 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 500 240 0 0 {name=R2_23 W=2 L=27 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 500 160 0 0 {name=R2_24 W=2 L=27 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 500 80 0 0 {name=R2_25 W=2 L=27 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 500 0 0 0 {name=R2_26 W=2 L=27 model=res_high_po spiceprefix=X mult=1}
N 500 30 500 50 {}
N 480 0 480 80 {lab=b}
N 500 110 500 130 {}
N 480 80 480 160 {lab=b}
N 500 190 500 210 {}
N 480 160 480 240 {lab=b}
N 500 270 500 290 {}
N 480 240 480 320 {lab=b}
N 500 350 500 370 {}
N 480 320 480 400 {lab=b}
N 500 430 500 450 {}
N 480 400 480 480 {lab=b}
N 500 510 500 530 {}
N 480 480 480 560 {lab=b}
N 500 590 500 610 {}
N 480 560 480 640 {lab=b}
N 500 670 500 690 {}
N 480 640 480 720 {lab=b}
N 500 750 500 770 {}
N 480 720 480 800 {lab=b}
N 500 830 500 850 {}
N 480 800 480 880 {lab=b}
N 500 910 500 930 {}
N 480 880 480 960 {lab=b}
C {sky130_fd_pr/res_high_po.sym} 700 0 0 0 {name=R2_27 W=2 L=27 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 700 80 0 0 {name=R2_28 W=2 L=27 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 700 160 0 0 {name=R2_29 W=2 L=27 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 700 240 0 0 {name=R2_30 W=2 L=27 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 700 320 0 0 {name=R2_31 W=2 L=27 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 700 400 0 0 {name=R2_32 W=2 L=27 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 700 480 0 0 {name=R2_33 W=2 L=27 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 700 560 0 0 {name=R2_34 W=2 L=27 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 700 640 0 0 {name=R2_35 W=2 L=27 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 700 720 0 0 {name=R2_36 W=2 L=27 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 700 800 0 0 {name=R2_37 W=2 L=27 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 700 880 0 0 {name=R2_38 W=2 L=27 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 700 960 0 0 {name=R2_39 W=2 L=27 model=res_high_po spiceprefix=X mult=1}
N 700 30 700 50 {}
N 680 0 680 80 {lab=b}
N 700 110 700 130 {}
N 680 80 680 160 {lab=b}
N 700 190 700 210 {}
N 680 160 680 240 {lab=b}
N 700 270 700 290 {}
N 680 240 680 320 {lab=b}
N 700 350 700 370 {}
N 680 320 680 400 {lab=b}
N 700 430 700 450 {}
N 680 400 680 480 {lab=b}
N 700 510 700 530 {}
N 680 480 680 560 {lab=b}
N 700 590 700 610 {}
N 680 560 680 640 {lab=b}
N 700 670 700 690 {}
N 680 640 680 720 {lab=b}
N 700 750 700 770 {}
N 680 720 680 800 {lab=b}
N 700 830 700 850 {}
N 680 800 680 880 {lab=b}
N 700 910 700 930 {}
N 680 880 680 960 {lab=b}
N 300 -30 300 -160 {lab=r2a}
N -100 -160 300 -160 {lab=r2a}
N 300 990 300 1040 {}
N 300 1040 500 1040 {}
N 500 1040 500 990 {}
N 500 -30 500 -80 {}
N 500 -80 700 -80 {}
N 700 -80 700 -30 {}
N 700 990 700 1060 {lab=r2b}
N 700 1060 780 1060 {lab=r2b}
N 280 960 280 1120 {lab=b}
N 680 960 680 1120 {lab=b}
N 480 0 480 -120 {lab=b}
C {lab_pin.sym} 480 -120 0 0 {name=l1 sig_type=std_logic lab=b}
C {sky130_fd_pr/res_high_po.sym} -300 960 0 0 {name=RD[3:0] W=2 L=27 model=res_high_po spiceprefix=X mult=1}
N -300 930 -300 900 {lab=b}
N -300 900 -340 900 {lab=b}
N -340 900 -340 960 {lab=b}
N -340 960 -320 960 {lab=b}
N -300 990 -300 1120 {lab=b}
N -340 960 -340 1120 {lab=b}
N -420 1120 -340 1120 {lab=b}
N -340 1120 -300 1120 {lab=b}
N -300 1120 20 1120 {lab=b}
N 20 1120 280 1120 {lab=b}
N 280 1120 680 1120 {lab=b}
T {R1: 4 units, 216 um2 for a ratio} -160 400 0 0 0.25 0.25 {}
T {sigma of 0.15 %, about 18 kohm} -160 430 0 0 0.25 0.25 {}
T {for 3 uA at 27 C} -160 460 0 0 0.25 0.25 {}
T {R2: 39 units, R2/R1 = 39/4 = 9.75} 840 400 0 0 0.25 0.25 {}
T {against A / ln 8 = 9.77 at 3 uA} 840 430 0 0 0.25 0.25 {}
T {RD: four dummies} -440 860 0 0 0.25 0.25 {}
T {res_high_po units W 2 L 27, all alike. In layout they form one row with} -420 1180 0 0 0.25 0.25 {}
T {R1's units spread through R2's and two dummies at each end.} -420 1210 0 0 0.25 0.25 {}
