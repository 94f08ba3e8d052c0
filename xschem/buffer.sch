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
T {INPUT STAGE} 160 -100 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 0 0 0 {name=M1 L=0.15 W=2.0 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 180 0 0 0 {name=l1 lab=IN}
C {devices/lab_pin.sym} 220 -30 0 1 {name=l2 lab=VDD}
C {devices/lab_pin.sym} 220 30 0 1 {name=l3 lab=mid}
C {devices/lab_pin.sym} 220 0 0 1 {name=l4 lab=VDD}
T {p/n 1.6, threshold a little below mid-rail} 160 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 460 0 0 0 {name=M2 L=0.15 W=1.26 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 440 0 0 0 {name=l5 lab=IN}
C {devices/lab_pin.sym} 480 -30 0 1 {name=l6 lab=mid}
C {devices/lab_pin.sym} 480 30 0 1 {name=l7 lab=VSS}
C {devices/lab_pin.sym} 480 0 0 1 {name=l8 lab=VSS}
T {wide for the tap's slow rise, which rises twice as slowly as it falls} 420 50 0 0 0.2 0.2 {}
T {OUTPUT STAGE} 160 160 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 260 0 0 {name=M3 L=0.15 W=6.0 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 180 260 0 0 {name=l9 lab=mid}
C {devices/lab_pin.sym} 220 230 0 1 {name=l10 lab=VDD}
C {devices/lab_pin.sym} 220 290 0 1 {name=l11 lab=OUT}
C {devices/lab_pin.sym} 220 260 0 1 {name=l12 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 460 260 0 0 {name=M4 L=0.15 W=2.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 440 260 0 0 {name=l13 lab=mid}
C {devices/lab_pin.sym} 480 230 0 1 {name=l14 lab=OUT}
C {devices/lab_pin.sym} 480 290 0 1 {name=l15 lab=VSS}
C {devices/lab_pin.sym} 480 260 0 1 {name=l16 lab=VSS}
T {fanout near 5 into about 75 fF} 420 310 0 0 0.2 0.2 {}
T {WIRE ESTIMATES} 160 420 0 0 0.4 0.4 {}
C {devices/capa.sym} 200 520 0 0 {name=C1 m=1 value=1f}
C {devices/lab_pin.sym} 200 490 0 1 {name=l17 lab=mid}
C {devices/lab_pin.sym} 200 550 0 1 {name=l18 lab=VSS}
T {wire estimate} 160 570 0 0 0.2 0.2 {}
C {devices/capa.sym} 460 520 0 0 {name=C2 m=1 value=5f}
C {devices/lab_pin.sym} 460 490 0 1 {name=l19 lab=OUT}
C {devices/lab_pin.sym} 460 550 0 1 {name=l20 lab=VSS}
T {wire estimate} 420 570 0 0 0.2 0.2 {}
