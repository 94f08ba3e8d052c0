v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -200 0 0 0 {name=p1 lab=CKI}
C {devices/opin.sym} -200 40 0 0 {name=p2 lab=CKO}
C {devices/ipin.sym} -200 80 0 0 {name=p3 lab=MODI}
C {devices/opin.sym} -200 120 0 0 {name=p4 lab=MODO}
C {devices/ipin.sym} -200 160 0 0 {name=p5 lab=P}
C {devices/iopin.sym} -200 200 0 0 {name=p6 lab=VDD}
C {devices/iopin.sym} -200 240 0 0 {name=p7 lab=VSS}
T {PROGRAM INVERTER} 160 -100 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 0 0 0 {name=M1 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 180 0 0 0 {name=l1 lab=P}
C {devices/lab_pin.sym} 220 -30 0 1 {name=l2 lab=VDD}
C {devices/lab_pin.sym} 220 30 0 1 {name=l3 lab=pbar}
C {devices/lab_pin.sym} 220 0 0 1 {name=l4 lab=VDD}
T {minimum: static} 160 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 460 0 0 0 {name=M2 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 440 0 0 0 {name=l5 lab=P}
C {devices/lab_pin.sym} 480 -30 0 1 {name=l6 lab=pbar}
C {devices/lab_pin.sym} 480 30 0 1 {name=l7 lab=VSS}
C {devices/lab_pin.sym} 480 0 0 1 {name=l8 lab=VSS}
T {minimum: static} 420 50 0 0 0.2 0.2 {}
T {FLOP A, NEXT STATE NOT(A OR (P AND M))} 160 160 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 260 0 0 {name=M3 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 180 260 0 0 {name=l9 lab=abar}
C {devices/lab_pin.sym} 220 230 0 1 {name=l10 lab=VDD}
C {devices/lab_pin.sym} 220 290 0 1 {name=l11 lab=a_up}
C {devices/lab_pin.sym} 220 260 0 1 {name=l12 lab=VDD}
T {twice minimum: two-high stack} 160 310 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 460 260 0 0 {name=M4 L=0.15 W=1.26 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 440 260 0 0 {name=l13 lab=pbar}
C {devices/lab_pin.sym} 480 230 0 1 {name=l14 lab=VDD}
C {devices/lab_pin.sym} 480 290 0 1 {name=l15 lab=a_mid}
C {devices/lab_pin.sym} 480 260 0 1 {name=l16 lab=VDD}
T {three-high stack recharges a_s1 in half a period} 420 310 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 720 260 0 0 {name=M5 L=0.15 W=1.26 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 700 260 0 0 {name=l17 lab=mbar}
C {devices/lab_pin.sym} 740 230 0 1 {name=l18 lab=a_mid}
C {devices/lab_pin.sym} 740 290 0 1 {name=l19 lab=a_up}
C {devices/lab_pin.sym} 740 260 0 1 {name=l20 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 980 260 0 0 {name=M6 L=0.15 W=1.26 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 960 260 0 0 {name=l21 lab=CKI}
C {devices/lab_pin.sym} 1000 230 0 1 {name=l22 lab=a_up}
C {devices/lab_pin.sym} 1000 290 0 1 {name=l23 lab=a_s1}
C {devices/lab_pin.sym} 1000 260 0 1 {name=l24 lab=VDD}
T {shared by both pull-up branches} 940 310 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1240 260 0 0 {name=M7 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 260 0 0 {name=l25 lab=abar}
C {devices/lab_pin.sym} 1260 230 0 1 {name=l26 lab=a_s1}
C {devices/lab_pin.sym} 1260 290 0 1 {name=l27 lab=a_dn}
C {devices/lab_pin.sym} 1260 260 0 1 {name=l28 lab=VSS}
T {minimum: a_s1 has the whole low phase to fall} 1200 310 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 260 0 0 {name=M8 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1480 260 0 0 {name=l29 lab=pbar}
C {devices/lab_pin.sym} 1520 230 0 1 {name=l30 lab=a_dn}
C {devices/lab_pin.sym} 1520 290 0 1 {name=l31 lab=VSS}
C {devices/lab_pin.sym} 1520 260 0 1 {name=l32 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1760 260 0 0 {name=M9 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1740 260 0 0 {name=l33 lab=mbar}
C {devices/lab_pin.sym} 1780 230 0 1 {name=l34 lab=a_dn}
C {devices/lab_pin.sym} 1780 290 0 1 {name=l35 lab=VSS}
C {devices/lab_pin.sym} 1780 260 0 1 {name=l36 lab=VSS}
T {FLOP A, STAGES 2 AND 3} 160 420 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 520 0 0 {name=M10 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 180 520 0 0 {name=l37 lab=CKI}
C {devices/lab_pin.sym} 220 490 0 1 {name=l38 lab=VDD}
C {devices/lab_pin.sym} 220 550 0 1 {name=l39 lab=a_s2}
C {devices/lab_pin.sym} 220 520 0 1 {name=l40 lab=VDD}
T {precharges in half a period} 160 570 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 460 520 0 0 {name=M11 L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 440 520 0 0 {name=l41 lab=a_s1}
C {devices/lab_pin.sym} 480 490 0 1 {name=l42 lab=a_s2}
C {devices/lab_pin.sym} 480 550 0 1 {name=l43 lab=a_s2n}
C {devices/lab_pin.sym} 480 520 0 1 {name=l44 lab=VSS}
T {twice stage 3: a_s2 falls before stage 3 can dip its output} 420 570 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 720 520 0 0 {name=M12 L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 700 520 0 0 {name=l45 lab=CKI}
C {devices/lab_pin.sym} 740 490 0 1 {name=l46 lab=a_s2n}
C {devices/lab_pin.sym} 740 550 0 1 {name=l47 lab=VSS}
C {devices/lab_pin.sym} 740 520 0 1 {name=l48 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 980 520 0 0 {name=M13 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 960 520 0 0 {name=l49 lab=a_s2}
C {devices/lab_pin.sym} 1000 490 0 1 {name=l50 lab=VDD}
C {devices/lab_pin.sym} 1000 550 0 1 {name=l51 lab=abar}
C {devices/lab_pin.sym} 1000 520 0 1 {name=l52 lab=VDD}
T {twice minimum: output rises inside the evaluate phase} 940 570 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1240 520 0 0 {name=M14 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 520 0 0 {name=l53 lab=a_s2}
C {devices/lab_pin.sym} 1260 490 0 1 {name=l54 lab=abar}
C {devices/lab_pin.sym} 1260 550 0 1 {name=l55 lab=a_s3n}
C {devices/lab_pin.sym} 1260 520 0 1 {name=l56 lab=VSS}
T {half of stage 2 to keep the hold dip small} 1200 570 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 520 0 0 {name=M15 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1480 520 0 0 {name=l57 lab=CKI}
C {devices/lab_pin.sym} 1520 490 0 1 {name=l58 lab=a_s3n}
C {devices/lab_pin.sym} 1520 550 0 1 {name=l59 lab=VSS}
C {devices/lab_pin.sym} 1520 520 0 1 {name=l60 lab=VSS}
T {CLOCK OUT} 160 680 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 780 0 0 {name=M16 L=0.15 W=1.68 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 180 780 0 0 {name=l61 lab=abar}
C {devices/lab_pin.sym} 220 750 0 1 {name=l62 lab=VDD}
C {devices/lab_pin.sym} 220 810 0 1 {name=l63 lab=CKO}
C {devices/lab_pin.sym} 220 780 0 1 {name=l64 lab=VDD}
T {drives the next cell clock, about 12 fF} 160 830 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 460 780 0 0 {name=M17 L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 440 780 0 0 {name=l65 lab=abar}
C {devices/lab_pin.sym} 480 750 0 1 {name=l66 lab=CKO}
C {devices/lab_pin.sym} 480 810 0 1 {name=l67 lab=VSS}
C {devices/lab_pin.sym} 480 780 0 1 {name=l68 lab=VSS}
T {FLOP M, NEXT STATE MODI AND A} 160 940 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 1040 0 0 {name=M18 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 180 1040 0 0 {name=l69 lab=MODI}
C {devices/lab_pin.sym} 220 1010 0 1 {name=l70 lab=VDD}
C {devices/lab_pin.sym} 220 1070 0 1 {name=l71 lab=m_up}
C {devices/lab_pin.sym} 220 1040 0 1 {name=l72 lab=VDD}
T {twice minimum: two-high stack} 160 1090 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 460 1040 0 0 {name=M19 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 440 1040 0 0 {name=l73 lab=CKO}
C {devices/lab_pin.sym} 480 1010 0 1 {name=l74 lab=VDD}
C {devices/lab_pin.sym} 480 1070 0 1 {name=l75 lab=m_up}
C {devices/lab_pin.sym} 480 1040 0 1 {name=l76 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 720 1040 0 0 {name=M20 L=0.15 W=1.26 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 700 1040 0 0 {name=l77 lab=CKI}
C {devices/lab_pin.sym} 740 1010 0 1 {name=l78 lab=m_up}
C {devices/lab_pin.sym} 740 1070 0 1 {name=l79 lab=m_s1}
C {devices/lab_pin.sym} 740 1040 0 1 {name=l80 lab=VDD}
T {shared by both pull-up branches} 680 1090 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 980 1040 0 0 {name=M21 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 960 1040 0 0 {name=l81 lab=MODI}
C {devices/lab_pin.sym} 1000 1010 0 1 {name=l82 lab=m_s1}
C {devices/lab_pin.sym} 1000 1070 0 1 {name=l83 lab=m_dn}
C {devices/lab_pin.sym} 1000 1040 0 1 {name=l84 lab=VSS}
T {late MODI next to the output node} 940 1090 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1240 1040 0 0 {name=M22 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 1040 0 0 {name=l85 lab=CKO}
C {devices/lab_pin.sym} 1260 1010 0 1 {name=l86 lab=m_dn}
C {devices/lab_pin.sym} 1260 1070 0 1 {name=l87 lab=VSS}
C {devices/lab_pin.sym} 1260 1040 0 1 {name=l88 lab=VSS}
T {FLOP M, STAGES 2 AND 3 AS FLOP A} 160 1200 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 1300 0 0 {name=M23 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 180 1300 0 0 {name=l89 lab=CKI}
C {devices/lab_pin.sym} 220 1270 0 1 {name=l90 lab=VDD}
C {devices/lab_pin.sym} 220 1330 0 1 {name=l91 lab=m_s2}
C {devices/lab_pin.sym} 220 1300 0 1 {name=l92 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 460 1300 0 0 {name=M24 L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 440 1300 0 0 {name=l93 lab=m_s1}
C {devices/lab_pin.sym} 480 1270 0 1 {name=l94 lab=m_s2}
C {devices/lab_pin.sym} 480 1330 0 1 {name=l95 lab=m_s2n}
C {devices/lab_pin.sym} 480 1300 0 1 {name=l96 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 720 1300 0 0 {name=M25 L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 700 1300 0 0 {name=l97 lab=CKI}
C {devices/lab_pin.sym} 740 1270 0 1 {name=l98 lab=m_s2n}
C {devices/lab_pin.sym} 740 1330 0 1 {name=l99 lab=VSS}
C {devices/lab_pin.sym} 740 1300 0 1 {name=l100 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 980 1300 0 0 {name=M26 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 960 1300 0 0 {name=l101 lab=m_s2}
C {devices/lab_pin.sym} 1000 1270 0 1 {name=l102 lab=VDD}
C {devices/lab_pin.sym} 1000 1330 0 1 {name=l103 lab=mbar}
C {devices/lab_pin.sym} 1000 1300 0 1 {name=l104 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1240 1300 0 0 {name=M27 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 1300 0 0 {name=l105 lab=m_s2}
C {devices/lab_pin.sym} 1260 1270 0 1 {name=l106 lab=mbar}
C {devices/lab_pin.sym} 1260 1330 0 1 {name=l107 lab=m_s3n}
C {devices/lab_pin.sym} 1260 1300 0 1 {name=l108 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1500 1300 0 0 {name=M28 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1480 1300 0 0 {name=l109 lab=CKI}
C {devices/lab_pin.sym} 1520 1270 0 1 {name=l110 lab=m_s3n}
C {devices/lab_pin.sym} 1520 1330 0 1 {name=l111 lab=VSS}
C {devices/lab_pin.sym} 1520 1300 0 1 {name=l112 lab=VSS}
T {MODULUS OUT} 160 1460 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 1560 0 0 {name=M29 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 180 1560 0 0 {name=l113 lab=mbar}
C {devices/lab_pin.sym} 220 1530 0 1 {name=l114 lab=VDD}
C {devices/lab_pin.sym} 220 1590 0 1 {name=l115 lab=MODO}
C {devices/lab_pin.sym} 220 1560 0 1 {name=l116 lab=VDD}
T {one stage 1 pair and div_buf} 160 1610 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 460 1560 0 0 {name=M30 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 440 1560 0 0 {name=l117 lab=mbar}
C {devices/lab_pin.sym} 480 1530 0 1 {name=l118 lab=MODO}
C {devices/lab_pin.sym} 480 1590 0 1 {name=l119 lab=VSS}
C {devices/lab_pin.sym} 480 1560 0 1 {name=l120 lab=VSS}
T {WIRE ESTIMATES} 160 1720 0 0 0.4 0.4 {}
C {devices/capa.sym} 200 1820 0 0 {name=C1 m=1 value=2f}
C {devices/lab_pin.sym} 200 1790 0 1 {name=l121 lab=CKO}
C {devices/lab_pin.sym} 200 1850 0 1 {name=l122 lab=VSS}
T {wire estimate} 160 1870 0 0 0.2 0.2 {}
C {devices/capa.sym} 460 1820 0 0 {name=C2 m=1 value=2f}
C {devices/lab_pin.sym} 460 1790 0 1 {name=l123 lab=MODO}
C {devices/lab_pin.sym} 460 1850 0 1 {name=l124 lab=VSS}
T {wire estimate} 420 1870 0 0 0.2 0.2 {}
C {devices/capa.sym} 720 1820 0 0 {name=C3 m=1 value=0.5f}
C {devices/lab_pin.sym} 720 1790 0 1 {name=l125 lab=abar}
C {devices/lab_pin.sym} 720 1850 0 1 {name=l126 lab=VSS}
T {wire estimate} 680 1870 0 0 0.2 0.2 {}
C {devices/capa.sym} 980 1820 0 0 {name=C4 m=1 value=0.5f}
C {devices/lab_pin.sym} 980 1790 0 1 {name=l127 lab=mbar}
C {devices/lab_pin.sym} 980 1850 0 1 {name=l128 lab=VSS}
T {wire estimate} 940 1870 0 0 0.2 0.2 {}
