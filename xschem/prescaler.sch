v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -200 0 0 0 {name=p1 lab=CK}
C {devices/opin.sym} -200 40 0 0 {name=p2 lab=CK4}
C {devices/iopin.sym} -200 80 0 0 {name=p3 lab=VDD}
C {devices/iopin.sym} -200 120 0 0 {name=p4 lab=VSS}
T {TOGGLE 1, CLOCK CK} 160 -100 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 0 0 0 {name=M1 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 180 0 0 0 {name=l1 lab=t1_q}
C {devices/lab_pin.sym} 220 -30 0 1 {name=l2 lab=VDD}
C {devices/lab_pin.sym} 220 30 0 1 {name=l3 lab=t1_up}
C {devices/lab_pin.sym} 220 0 0 1 {name=l4 lab=VDD}
T {twice minimum: two-high stack} 160 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 460 0 0 0 {name=M2 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 440 0 0 0 {name=l5 lab=CK}
C {devices/lab_pin.sym} 480 -30 0 1 {name=l6 lab=t1_up}
C {devices/lab_pin.sym} 480 30 0 1 {name=l7 lab=t1_s1}
C {devices/lab_pin.sym} 480 0 0 1 {name=l8 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 720 0 0 0 {name=M3 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 700 0 0 0 {name=l9 lab=t1_q}
C {devices/lab_pin.sym} 740 -30 0 1 {name=l10 lab=t1_s1}
C {devices/lab_pin.sym} 740 30 0 1 {name=l11 lab=VSS}
C {devices/lab_pin.sym} 740 0 0 1 {name=l12 lab=VSS}
T {minimum} 680 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 980 0 0 0 {name=M4 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 960 0 0 0 {name=l13 lab=CK}
C {devices/lab_pin.sym} 1000 -30 0 1 {name=l14 lab=VDD}
C {devices/lab_pin.sym} 1000 30 0 1 {name=l15 lab=t1_s2}
C {devices/lab_pin.sym} 1000 0 0 1 {name=l16 lab=VDD}
T {precharges in half a period} 940 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1240 0 0 0 {name=M5 L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 0 0 0 {name=l17 lab=t1_s1}
C {devices/lab_pin.sym} 1260 -30 0 1 {name=l18 lab=t1_s2}
C {devices/lab_pin.sym} 1260 30 0 1 {name=l19 lab=t1_s2n}
C {devices/lab_pin.sym} 1260 0 0 1 {name=l20 lab=VSS}
T {twice stage 3: t_s2 falls before stage 3 moves} 1200 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 0 0 0 {name=M6 L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1480 0 0 0 {name=l21 lab=CK}
C {devices/lab_pin.sym} 1520 -30 0 1 {name=l22 lab=t1_s2n}
C {devices/lab_pin.sym} 1520 30 0 1 {name=l23 lab=VSS}
C {devices/lab_pin.sym} 1520 0 0 1 {name=l24 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1760 0 0 0 {name=M7 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1740 0 0 0 {name=l25 lab=t1_s2}
C {devices/lab_pin.sym} 1780 -30 0 1 {name=l26 lab=VDD}
C {devices/lab_pin.sym} 1780 30 0 1 {name=l27 lab=t1_q}
C {devices/lab_pin.sym} 1780 0 0 1 {name=l28 lab=VDD}
T {twice minimum: output rises inside the evaluate phase} 1720 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 260 0 0 {name=M8 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 180 260 0 0 {name=l29 lab=t1_s2}
C {devices/lab_pin.sym} 220 230 0 1 {name=l30 lab=t1_q}
C {devices/lab_pin.sym} 220 290 0 1 {name=l31 lab=t1_s3n}
C {devices/lab_pin.sym} 220 260 0 1 {name=l32 lab=VSS}
T {minimum} 160 310 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 460 260 0 0 {name=M9 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 440 260 0 0 {name=l33 lab=CK}
C {devices/lab_pin.sym} 480 230 0 1 {name=l34 lab=t1_s3n}
C {devices/lab_pin.sym} 480 290 0 1 {name=l35 lab=VSS}
C {devices/lab_pin.sym} 480 260 0 1 {name=l36 lab=VSS}
T {OUTPUT HALF} 160 420 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 520 0 0 {name=M10 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 180 520 0 0 {name=l37 lab=t1_q}
C {devices/lab_pin.sym} 220 490 0 1 {name=l38 lab=VDD}
C {devices/lab_pin.sym} 220 550 0 1 {name=l39 lab=half}
C {devices/lab_pin.sym} 220 520 0 1 {name=l40 lab=VDD}
T {clocks the second stage} 160 570 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 460 520 0 0 {name=M11 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 440 520 0 0 {name=l41 lab=t1_q}
C {devices/lab_pin.sym} 480 490 0 1 {name=l42 lab=half}
C {devices/lab_pin.sym} 480 550 0 1 {name=l43 lab=VSS}
C {devices/lab_pin.sym} 480 520 0 1 {name=l44 lab=VSS}
T {TOGGLE 2, CLOCK half} 160 680 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 780 0 0 {name=M12 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 180 780 0 0 {name=l45 lab=t2_q}
C {devices/lab_pin.sym} 220 750 0 1 {name=l46 lab=VDD}
C {devices/lab_pin.sym} 220 810 0 1 {name=l47 lab=t2_up}
C {devices/lab_pin.sym} 220 780 0 1 {name=l48 lab=VDD}
T {as the first stage} 160 830 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 460 780 0 0 {name=M13 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 440 780 0 0 {name=l49 lab=half}
C {devices/lab_pin.sym} 480 750 0 1 {name=l50 lab=t2_up}
C {devices/lab_pin.sym} 480 810 0 1 {name=l51 lab=t2_s1}
C {devices/lab_pin.sym} 480 780 0 1 {name=l52 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 720 780 0 0 {name=M14 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 700 780 0 0 {name=l53 lab=t2_q}
C {devices/lab_pin.sym} 740 750 0 1 {name=l54 lab=t2_s1}
C {devices/lab_pin.sym} 740 810 0 1 {name=l55 lab=VSS}
C {devices/lab_pin.sym} 740 780 0 1 {name=l56 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 980 780 0 0 {name=M15 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 960 780 0 0 {name=l57 lab=half}
C {devices/lab_pin.sym} 1000 750 0 1 {name=l58 lab=VDD}
C {devices/lab_pin.sym} 1000 810 0 1 {name=l59 lab=t2_s2}
C {devices/lab_pin.sym} 1000 780 0 1 {name=l60 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1240 780 0 0 {name=M16 L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 780 0 0 {name=l61 lab=t2_s1}
C {devices/lab_pin.sym} 1260 750 0 1 {name=l62 lab=t2_s2}
C {devices/lab_pin.sym} 1260 810 0 1 {name=l63 lab=t2_s2n}
C {devices/lab_pin.sym} 1260 780 0 1 {name=l64 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1500 780 0 0 {name=M17 L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1480 780 0 0 {name=l65 lab=half}
C {devices/lab_pin.sym} 1520 750 0 1 {name=l66 lab=t2_s2n}
C {devices/lab_pin.sym} 1520 810 0 1 {name=l67 lab=VSS}
C {devices/lab_pin.sym} 1520 780 0 1 {name=l68 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1760 780 0 0 {name=M18 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1740 780 0 0 {name=l69 lab=t2_s2}
C {devices/lab_pin.sym} 1780 750 0 1 {name=l70 lab=VDD}
C {devices/lab_pin.sym} 1780 810 0 1 {name=l71 lab=t2_q}
C {devices/lab_pin.sym} 1780 780 0 1 {name=l72 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 200 1040 0 0 {name=M19 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 180 1040 0 0 {name=l73 lab=t2_s2}
C {devices/lab_pin.sym} 220 1010 0 1 {name=l74 lab=t2_q}
C {devices/lab_pin.sym} 220 1070 0 1 {name=l75 lab=t2_s3n}
C {devices/lab_pin.sym} 220 1040 0 1 {name=l76 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 460 1040 0 0 {name=M20 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 440 1040 0 0 {name=l77 lab=half}
C {devices/lab_pin.sym} 480 1010 0 1 {name=l78 lab=t2_s3n}
C {devices/lab_pin.sym} 480 1070 0 1 {name=l79 lab=VSS}
C {devices/lab_pin.sym} 480 1040 0 1 {name=l80 lab=VSS}
T {OUTPUT CK4} 160 1200 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 1300 0 0 {name=M21 L=0.15 W=1.26 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 180 1300 0 0 {name=l81 lab=t2_q}
C {devices/lab_pin.sym} 220 1270 0 1 {name=l82 lab=VDD}
C {devices/lab_pin.sym} 220 1330 0 1 {name=l83 lab=CK4}
C {devices/lab_pin.sym} 220 1300 0 1 {name=l84 lab=VDD}
T {modulator and counter clocks, about 10 fF} 160 1350 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 460 1300 0 0 {name=M22 L=0.15 W=0.64 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 440 1300 0 0 {name=l85 lab=t2_q}
C {devices/lab_pin.sym} 480 1270 0 1 {name=l86 lab=CK4}
C {devices/lab_pin.sym} 480 1330 0 1 {name=l87 lab=VSS}
C {devices/lab_pin.sym} 480 1300 0 1 {name=l88 lab=VSS}
T {WIRE ESTIMATES} 160 1460 0 0 0.4 0.4 {}
C {devices/capa.sym} 200 1560 0 0 {name=C1 m=1 value=1f}
C {devices/lab_pin.sym} 200 1530 0 1 {name=l89 lab=half}
C {devices/lab_pin.sym} 200 1590 0 1 {name=l90 lab=VSS}
T {wire estimate} 160 1610 0 0 0.2 0.2 {}
C {devices/capa.sym} 460 1560 0 0 {name=C2 m=1 value=0.5f}
C {devices/lab_pin.sym} 460 1530 0 1 {name=l91 lab=t1_q}
C {devices/lab_pin.sym} 460 1590 0 1 {name=l92 lab=VSS}
T {wire estimate} 420 1610 0 0 0.2 0.2 {}
C {devices/capa.sym} 720 1560 0 0 {name=C3 m=1 value=0.5f}
C {devices/lab_pin.sym} 720 1530 0 1 {name=l93 lab=t2_q}
C {devices/lab_pin.sym} 720 1590 0 1 {name=l94 lab=VSS}
T {wire estimate} 680 1610 0 0 0.2 0.2 {}
