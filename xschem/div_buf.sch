v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -200 0 0 0 {name=p1 lab=IN}
C {devices/opin.sym} -200 40 0 0 {name=p2 lab=OUT}
C {devices/iopin.sym} -200 80 0 0 {name=p3 lab=VDD}
C {devices/iopin.sym} -200 120 0 0 {name=p4 lab=VSS}
T {DIV DRIVER} 160 -100 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 0 0 0 {name=M1 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 180 0 0 0 {name=l1 lab=IN}
C {devices/lab_pin.sym} 220 -30 0 1 {name=l2 lab=VDD}
C {devices/lab_pin.sym} 220 30 0 1 {name=l3 lab=mid}
C {devices/lab_pin.sym} 220 0 0 1 {name=l4 lab=VDD}
T {small: light load on the last MODO} 160 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 460 0 0 0 {name=M2 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 440 0 0 0 {name=l5 lab=IN}
C {devices/lab_pin.sym} 480 -30 0 1 {name=l6 lab=mid}
C {devices/lab_pin.sym} 480 30 0 1 {name=l7 lab=VSS}
C {devices/lab_pin.sym} 480 0 0 1 {name=l8 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 720 0 0 0 {name=M3 L=0.15 W=2.52 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 700 0 0 0 {name=l9 lab=mid}
C {devices/lab_pin.sym} 740 -30 0 1 {name=l10 lab=VDD}
C {devices/lab_pin.sym} 740 30 0 1 {name=l11 lab=OUT}
C {devices/lab_pin.sym} 740 0 0 1 {name=l12 lab=VDD}
T {drives PFD, flop and counter, about 30 fF} 680 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 980 0 0 0 {name=M4 L=0.15 W=1.26 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 960 0 0 0 {name=l13 lab=mid}
C {devices/lab_pin.sym} 1000 -30 0 1 {name=l14 lab=OUT}
C {devices/lab_pin.sym} 1000 30 0 1 {name=l15 lab=VSS}
C {devices/lab_pin.sym} 1000 0 0 1 {name=l16 lab=VSS}
T {WIRE ESTIMATES} 160 160 0 0 0.4 0.4 {}
C {devices/capa.sym} 200 260 0 0 {name=C1 m=1 value=0.5f}
C {devices/lab_pin.sym} 200 230 0 1 {name=l17 lab=mid}
C {devices/lab_pin.sym} 200 290 0 1 {name=l18 lab=VSS}
T {wire estimate} 160 310 0 0 0.2 0.2 {}
