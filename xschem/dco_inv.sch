v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {sets Ise with the proportional cell, for beta near 0.11 at ff} 300 -120 0 0 0.25 0.25 {}
T {minimum L; P/N=1.5 as in the matrix cells} 300 -90 0 0 0.25 0.25 {}
C {devices/ipin.sym} 100 0 0 0 {name=p1 lab=IN}
C {devices/opin.sym} 400 0 0 0 {name=p2 lab=OUT}
C {devices/iopin.sym} 100 -200 0 0 {name=p3 lab=VDD}
C {devices/iopin.sym} 100 200 0 0 {name=p4 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 200 -60 0 0 {name=M1 L=0.15 W=6.6 nf=2 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 180 -60 0 0 {name=l1 lab=IN}
C {devices/lab_pin.sym} 220 -90 0 1 {name=l2 lab=VDD}
C {devices/lab_pin.sym} 220 -60 0 1 {name=l3 lab=VDD}
C {devices/lab_pin.sym} 220 -30 0 1 {name=l4 lab=OUT}
C {sky130_fd_pr/nfet_01v8.sym} 200 60 0 0 {name=M2 L=0.15 W=4.4 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 180 60 0 0 {name=l5 lab=IN}
C {devices/lab_pin.sym} 220 30 0 1 {name=l6 lab=OUT}
C {devices/lab_pin.sym} 220 60 0 1 {name=l7 lab=VSS}
C {devices/lab_pin.sym} 220 90 0 1 {name=l8 lab=VSS}
