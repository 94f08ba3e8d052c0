v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {starvers sized for about 15% of the stage current at VP = VDD/2 near 750 MHz;
nominal Vt because the low overdrive at mid-rail gives the gain} 260 -250 0 0 0.25 0.25 {}
T {signal pair wider than the starvers, so that the starvers still set the current
150 mV above mid-rail and Kdp stays within 16% of its mean over +-150 mV} 260 -60 0 0 0.25 0.25 {}
T {mirror of VP into the pull-up, so both edges follow VP;
long and narrow to keep its static current near 10 uA} 560 -250 0 0 0.25 0.25 {}
C {devices/ipin.sym} 60 -340 0 0 {name=p1 lab=IN}
C {devices/opin.sym} 160 -340 0 0 {name=p2 lab=OUT}
C {devices/ipin.sym} 60 -300 0 0 {name=p3 lab=VP}
C {devices/iopin.sym} 60 -380 0 0 {name=p4 lab=VDD}
C {devices/iopin.sym} 160 -380 0 0 {name=p5 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 200 -180 0 0 {name=M1 L=0.15 W=14 nf=4 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 180 -180 0 0 {name=l1 lab=pbias}
C {devices/lab_pin.sym} 220 -210 0 1 {name=l2 lab=VDD}
C {devices/lab_pin.sym} 220 -180 0 1 {name=l3 lab=VDD}
C {devices/lab_pin.sym} 220 -150 0 1 {name=l4 lab=psource}
C {sky130_fd_pr/pfet_01v8.sym} 200 -60 0 0 {name=M2 L=0.15 W=18 nf=4 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 180 -60 0 0 {name=l5 lab=IN}
C {devices/lab_pin.sym} 220 -90 0 1 {name=l6 lab=psource}
C {devices/lab_pin.sym} 220 -60 0 1 {name=l7 lab=VDD}
C {devices/lab_pin.sym} 220 -30 0 1 {name=l8 lab=OUT}
C {sky130_fd_pr/nfet_01v8.sym} 200 60 0 0 {name=M3 L=0.15 W=12 nf=4 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 180 60 0 0 {name=l9 lab=IN}
C {devices/lab_pin.sym} 220 30 0 1 {name=l10 lab=OUT}
C {devices/lab_pin.sym} 220 60 0 1 {name=l11 lab=VSS}
C {devices/lab_pin.sym} 220 90 0 1 {name=l12 lab=nsource}
C {sky130_fd_pr/nfet_01v8.sym} 200 180 0 0 {name=M4 L=0.15 W=12 nf=4 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 180 180 0 0 {name=l13 lab=VP}
C {devices/lab_pin.sym} 220 150 0 1 {name=l14 lab=nsource}
C {devices/lab_pin.sym} 220 180 0 1 {name=l15 lab=VSS}
C {devices/lab_pin.sym} 220 210 0 1 {name=l16 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 600 -120 0 0 {name=M6 L=0.34 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 580 -120 0 0 {name=l17 lab=pbias}
C {devices/lab_pin.sym} 620 -150 0 1 {name=l18 lab=VDD}
C {devices/lab_pin.sym} 620 -120 0 1 {name=l19 lab=VDD}
C {devices/lab_pin.sym} 620 -90 0 1 {name=l20 lab=pbias}
C {sky130_fd_pr/nfet_01v8.sym} 600 0 0 0 {name=M5 L=0.34 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 580 0 0 0 {name=l21 lab=VP}
C {devices/lab_pin.sym} 620 -30 0 1 {name=l22 lab=pbias}
C {devices/lab_pin.sym} 620 0 0 1 {name=l23 lab=VSS}
C {devices/lab_pin.sym} 620 30 0 1 {name=l24 lab=VSS}
