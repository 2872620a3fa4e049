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
C {sky130_fd_pr/pnp_05v5.sym} 100 0 0 0 {name=Q1[7:0] model=pnp_05v5_W3p40L3p40 m=1 spiceprefix=X}
C {sky130_fd_pr/pnp_05v5.sym} 400 0 0 0 {name=Q2[63:0] model=pnp_05v5_W3p40L3p40 m=1 spiceprefix=X}
C {sky130_fd_pr/pnp_05v5.sym} 700 0 0 0 {name=Q3[7:0] model=pnp_05v5_W3p40L3p40 m=1 spiceprefix=X}
C {sky130_fd_pr/pnp_05v5.sym} 1000 0 0 0 {name=QD[39:0] model=pnp_05v5_W3p40L3p40 m=1 spiceprefix=X}
N 120 -30 120 -200 {lab=e1}
N -100 -200 120 -200 {lab=e1}
N 420 -30 420 -250 {lab=e2}
N -100 -250 420 -250 {lab=e2}
N 720 -30 720 -300 {lab=e3}
N -100 -300 720 -300 {lab=e3}
N 80 0 80 80 {lab=vss}
N 120 30 120 80 {lab=vss}
N 380 0 380 80 {lab=vss}
N 420 30 420 80 {lab=vss}
N 680 0 680 80 {lab=vss}
N 720 30 720 80 {lab=vss}
N 980 0 980 80 {lab=vss}
N 1020 30 1020 80 {lab=vss}
N 1020 -30 1060 -30 {lab=vss}
N 1060 -30 1060 80 {lab=vss}
N -100 80 80 80 {lab=vss}
N 80 80 120 80 {lab=vss}
N 120 80 380 80 {lab=vss}
N 380 80 420 80 {lab=vss}
N 420 80 680 80 {lab=vss}
N 680 80 720 80 {lab=vss}
N 720 80 980 80 {lab=vss}
N 980 80 1020 80 {lab=vss}
N 1020 80 1060 80 {lab=vss}
T {Q1: eight units, so its IS and XTI draw} 40 -120 0 0 0.25 0.25 {}
T {falls by sqrt 8 in VREF's drift} 40 -95 0 0 0.25 0.25 {}
T {Q2: 64 units, 8 times Q1's area,} 340 -160 0 0 0.25 0.25 {}
T {so VBE1 - VBE2 = VT ln 8 at equal currents} 340 -135 0 0 0.25 0.25 {}
T {Q3: eight units, VBE3 of VREF,} 640 -120 0 0 0.25 0.25 {}
T {at Q1's current density} 640 -95 0 0 0.25 0.25 {}
T {QD: 40 dummies, the ring around the array} 940 150 0 0 0.25 0.25 {}
T {pnp_05v5 W 3.4 L 3.4 units, each its own instance so that each draws its own mismatch} -100 150 0 0 0.25 0.25 {}
T {A unit carries an eighth of its branch, so R2/R1 is set at that density (make ratio)} -100 180 0 0 0.25 0.25 {}
T {In layout Q1 and Q3 share the two centre rows in alternate columns, with Q2's 64 in the four rows above and below} -100 210 0 0 0.25 0.25 {}
