v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Reference filter capacitor} -100 -240 0 0 0.3 0.3 {}
T {CF: W 120 L 120, about 30 pF. With the 185 kohm at VREF it} 340 -60 0 0 0.2 0.2 {}
T {gives a 29 kHz pole, and the noise from 10 Hz to 1 MHz} 340 -35 0 0 0.2 0.2 {}
T {stays under 200 uV rms.} 340 -10 0 0 0.2 0.2 {}
C {iopin.sym} 60 -100 0 1 {name=p1 lab=vref}
C {iopin.sym} 60 100 0 1 {name=p2 lab=vss}
N 200 -30 200 -100 {}
N 200 -100 60 -100 {}
N 200 30 200 100 {}
N 200 100 60 100 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 0 0 0 {name=CF model=cap_mim_m3_1 W=120.0 L=120.0 MF=1 spiceprefix=X}
