v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -100 -200 0 1 {name=p1 lab=e1}
C {iopin.sym} -100 -250 0 1 {name=p2 lab=e2}
C {iopin.sym} -100 -300 0 1 {name=p3 lab=e3}
C {iopin.sym} -100 80 0 1 {name=p4 lab=vss}
C {sky130_fd_pr/pnp_05v5.sym} 100 0 0 0 {name=Q1 model=pnp_05v5_W3p40L3p40 m=1 spiceprefix=X}
C {sky130_fd_pr/pnp_05v5.sym} 300 0 0 0 {name=Q2a model=pnp_05v5_W3p40L3p40 m=1 spiceprefix=X}
C {sky130_fd_pr/pnp_05v5.sym} 480 0 0 0 {name=Q2b model=pnp_05v5_W3p40L3p40 m=1 spiceprefix=X}
C {sky130_fd_pr/pnp_05v5.sym} 660 0 0 0 {name=Q2c model=pnp_05v5_W3p40L3p40 m=1 spiceprefix=X}
C {sky130_fd_pr/pnp_05v5.sym} 840 0 0 0 {name=Q2d model=pnp_05v5_W3p40L3p40 m=1 spiceprefix=X}
C {sky130_fd_pr/pnp_05v5.sym} 1020 0 0 0 {name=Q2e model=pnp_05v5_W3p40L3p40 m=1 spiceprefix=X}
C {sky130_fd_pr/pnp_05v5.sym} 1200 0 0 0 {name=Q2f model=pnp_05v5_W3p40L3p40 m=1 spiceprefix=X}
C {sky130_fd_pr/pnp_05v5.sym} 1380 0 0 0 {name=Q2g model=pnp_05v5_W3p40L3p40 m=1 spiceprefix=X}
C {sky130_fd_pr/pnp_05v5.sym} 1560 0 0 0 {name=Q2h model=pnp_05v5_W3p40L3p40 m=1 spiceprefix=X}
C {sky130_fd_pr/pnp_05v5.sym} 1900 0 0 0 {name=Q3 model=pnp_05v5_W3p40L3p40 m=1 spiceprefix=X}
C {sky130_fd_pr/pnp_05v5.sym} 2200 0 0 0 {name=QD[19:0] model=pnp_05v5_W3p40L3p40 m=1 spiceprefix=X}
N 120 -30 120 -200 {lab=e1}
N -100 -200 120 -200 {lab=e1}
N 320 -30 320 -150 {lab=e2}
N 500 -30 500 -150 {lab=e2}
N 680 -30 680 -150 {lab=e2}
N 860 -30 860 -150 {lab=e2}
N 1040 -30 1040 -150 {lab=e2}
N 1220 -30 1220 -150 {lab=e2}
N 1400 -30 1400 -150 {lab=e2}
N 1580 -30 1580 -150 {lab=e2}
N 320 -150 500 -150 {lab=e2}
N 500 -150 680 -150 {lab=e2}
N 680 -150 860 -150 {lab=e2}
N 860 -150 1040 -150 {lab=e2}
N 1040 -150 1220 -150 {lab=e2}
N 1220 -150 1400 -150 {lab=e2}
N 1400 -150 1580 -150 {lab=e2}
N 320 -150 320 -250 {lab=e2}
N -100 -250 320 -250 {lab=e2}
N 1920 -30 1920 -300 {lab=e3}
N -100 -300 1920 -300 {lab=e3}
N 80 0 80 80 {lab=vss}
N 120 30 120 80 {lab=vss}
N 280 0 280 80 {lab=vss}
N 320 30 320 80 {lab=vss}
N 460 0 460 80 {lab=vss}
N 500 30 500 80 {lab=vss}
N 640 0 640 80 {lab=vss}
N 680 30 680 80 {lab=vss}
N 820 0 820 80 {lab=vss}
N 860 30 860 80 {lab=vss}
N 1000 0 1000 80 {lab=vss}
N 1040 30 1040 80 {lab=vss}
N 1180 0 1180 80 {lab=vss}
N 1220 30 1220 80 {lab=vss}
N 1360 0 1360 80 {lab=vss}
N 1400 30 1400 80 {lab=vss}
N 1540 0 1540 80 {lab=vss}
N 1580 30 1580 80 {lab=vss}
N 1880 0 1880 80 {lab=vss}
N 1920 30 1920 80 {lab=vss}
N 2180 0 2180 80 {lab=vss}
N 2220 30 2220 80 {lab=vss}
N 2220 -30 2260 -30 {lab=vss}
N 2260 -30 2260 80 {lab=vss}
N -100 80 80 80 {lab=vss}
N 80 80 120 80 {lab=vss}
N 120 80 280 80 {lab=vss}
N 280 80 320 80 {lab=vss}
N 320 80 460 80 {lab=vss}
N 460 80 500 80 {lab=vss}
N 500 80 640 80 {lab=vss}
N 640 80 680 80 {lab=vss}
N 680 80 820 80 {lab=vss}
N 820 80 860 80 {lab=vss}
N 860 80 1000 80 {lab=vss}
N 1000 80 1040 80 {lab=vss}
N 1040 80 1180 80 {lab=vss}
N 1180 80 1220 80 {lab=vss}
N 1220 80 1360 80 {lab=vss}
N 1360 80 1400 80 {lab=vss}
N 1400 80 1540 80 {lab=vss}
N 1540 80 1580 80 {lab=vss}
N 1580 80 1880 80 {lab=vss}
N 1880 80 1920 80 {lab=vss}
N 1920 80 2180 80 {lab=vss}
N 2180 80 2220 80 {lab=vss}
N 2220 80 2260 80 {lab=vss}
T {Q2a to Q2h: eight units, 8 times Q1's area, so VBE1 - VBE2 = VT ln 8 at equal currents} 400 -220 0 0 0.25 0.25 {}
T {Q1: one unit, against Q2's eight} 60 -100 0 0 0.25 0.25 {}
T {Q3: one unit, VBE3 of VREF} 1940 -120 0 0 0.25 0.25 {}
T {QD: 20 dummies, the ring around the array and the two beside Q1 and Q3} 1900 150 0 0 0.25 0.25 {}
T {pnp_05v5 W 3.4 L 3.4 units, each its own instance so that each draws its own mismatch} -100 150 0 0 0.25 0.25 {}
T {In layout Q1 and Q3 sit side by side at the centre, with Q2's eight in the rows above and below} -100 180 0 0 0.25 0.25 {}
