v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -400 0 0 0 {name=p1 lab=REF}
C {devices/ipin.sym} -400 40 0 0 {name=p2 lab=DIV}
C {devices/opin.sym} -400 80 0 0 {name=p3 lab=EARLY}
C {devices/iopin.sym} -400 120 0 0 {name=p4 lab=VDD}
C {devices/iopin.sym} -400 160 0 0 {name=p5 lab=VSS}
T {REF rising samples DIV. EARLY is 1 when DIV leads REF.} -400 -400 0 0 0.25 0.25 {}
T {INPUT BUFFERS} -40 -300 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -200 0 0 {name=Mref_p L=0.15 W=1.3 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -170 0 1 {name=l1 lab=ref_b}
C {devices/lab_pin.sym} -20 -200 0 0 {name=l2 lab=REF}
C {devices/lab_pin.sym} 20 -230 0 1 {name=l3 lab=VDD}
C {devices/lab_pin.sym} 20 -200 0 1 {name=l4 lab=VDD}
T {matches the PFD input load} -30 -155 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 -200 0 0 {name=Mref_n L=0.15 W=0.65 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 -230 0 1 {name=l5 lab=ref_b}
C {devices/lab_pin.sym} 280 -200 0 0 {name=l6 lab=REF}
C {devices/lab_pin.sym} 320 -170 0 1 {name=l7 lab=VSS}
C {devices/lab_pin.sym} 320 -200 0 1 {name=l8 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 600 -200 0 0 {name=Mclock_p L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 -170 0 1 {name=l9 lab=clock}
C {devices/lab_pin.sym} 580 -200 0 0 {name=l10 lab=ref_b}
C {devices/lab_pin.sym} 620 -230 0 1 {name=l11 lab=VDD}
C {devices/lab_pin.sym} 620 -200 0 1 {name=l12 lab=VDD}
T {weak, puts the sampling instant on the PFD zero} 570 -155 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 -200 0 0 {name=Mclock_n L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 -230 0 1 {name=l13 lab=clock}
C {devices/lab_pin.sym} 880 -200 0 0 {name=l14 lab=ref_b}
C {devices/lab_pin.sym} 920 -170 0 1 {name=l15 lab=VSS}
C {devices/lab_pin.sym} 920 -200 0 1 {name=l16 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1200 -200 0 0 {name=Mdiv_p L=0.15 W=1.3 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 -170 0 1 {name=l17 lab=div_b}
C {devices/lab_pin.sym} 1180 -200 0 0 {name=l18 lab=DIV}
C {devices/lab_pin.sym} 1220 -230 0 1 {name=l19 lab=VDD}
C {devices/lab_pin.sym} 1220 -200 0 1 {name=l20 lab=VDD}
T {matches the PFD input load} 1170 -155 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 -200 0 0 {name=Mdiv_n L=0.15 W=0.65 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 -230 0 1 {name=l21 lab=div_b}
C {devices/lab_pin.sym} 1480 -200 0 0 {name=l22 lab=DIV}
C {devices/lab_pin.sym} 1520 -170 0 1 {name=l23 lab=VSS}
C {devices/lab_pin.sym} 1520 -200 0 1 {name=l24 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1800 -200 0 0 {name=Malign1_p L=0.15 W=1.6 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 -170 0 1 {name=l25 lab=div_align1}
C {devices/lab_pin.sym} 1780 -200 0 0 {name=l26 lab=div_b}
C {devices/lab_pin.sym} 1820 -230 0 1 {name=l27 lab=VDD}
C {devices/lab_pin.sym} 1820 -200 0 1 {name=l28 lab=VDD}
T {data delay covers the amplifier aperture} 1770 -155 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 20 0 0 {name=Malign1_n L=0.15 W=0.8 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -10 0 1 {name=l29 lab=div_align1}
C {devices/lab_pin.sym} -20 20 0 0 {name=l30 lab=div_b}
C {devices/lab_pin.sym} 20 50 0 1 {name=l31 lab=VSS}
C {devices/lab_pin.sym} 20 20 0 1 {name=l32 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 300 20 0 0 {name=Malign2_p L=0.15 W=1.6 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 50 0 1 {name=l33 lab=div_align2}
C {devices/lab_pin.sym} 280 20 0 0 {name=l34 lab=div_align1}
C {devices/lab_pin.sym} 320 -10 0 1 {name=l35 lab=VDD}
C {devices/lab_pin.sym} 320 20 0 1 {name=l36 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 600 20 0 0 {name=Malign2_n L=0.15 W=0.8 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 -10 0 1 {name=l37 lab=div_align2}
C {devices/lab_pin.sym} 580 20 0 0 {name=l38 lab=div_align1}
C {devices/lab_pin.sym} 620 50 0 1 {name=l39 lab=VSS}
C {devices/lab_pin.sym} 620 20 0 1 {name=l40 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 900 20 0 0 {name=Mdata_p L=0.15 W=1.3 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 50 0 1 {name=l41 lab=data}
C {devices/lab_pin.sym} 880 20 0 0 {name=l42 lab=div_align2}
C {devices/lab_pin.sym} 920 -10 0 1 {name=l43 lab=VDD}
C {devices/lab_pin.sym} 920 20 0 1 {name=l44 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1200 20 0 0 {name=Mdata_n L=0.15 W=0.65 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 -10 0 1 {name=l45 lab=data}
C {devices/lab_pin.sym} 1180 20 0 0 {name=l46 lab=div_align2}
C {devices/lab_pin.sym} 1220 50 0 1 {name=l47 lab=VSS}
C {devices/lab_pin.sym} 1220 20 0 1 {name=l48 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1500 20 0 0 {name=Mdata_b_n L=0.15 W=0.65 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 -10 0 1 {name=l49 lab=data_b}
C {devices/lab_pin.sym} 1480 20 0 0 {name=l50 lab=VDD}
C {devices/lab_pin.sym} 1520 50 0 1 {name=l51 lab=div_align2}
C {devices/lab_pin.sym} 1520 20 0 1 {name=l52 lab=VSS}
T {matches the data inverter delay} 1470 65 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 20 0 0 {name=Mdata_b_p L=0.15 W=1.3 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 50 0 1 {name=l53 lab=data_b}
C {devices/lab_pin.sym} 1780 20 0 0 {name=l54 lab=VSS}
C {devices/lab_pin.sym} 1820 -10 0 1 {name=l55 lab=div_align2}
C {devices/lab_pin.sym} 1820 20 0 1 {name=l56 lab=VDD}
T {SENSE AMPLIFIER} -40 180 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 280 0 0 {name=Mtail L=0.15 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 250 0 1 {name=l57 lab=tail}
C {devices/lab_pin.sym} -20 280 0 0 {name=l58 lab=clock}
C {devices/lab_pin.sym} 20 310 0 1 {name=l59 lab=VSS}
C {devices/lab_pin.sym} 20 280 0 1 {name=l60 lab=VSS}
T {fast start of evaluation} -30 325 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 280 0 0 {name=Min_data L=0.15 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 250 0 1 {name=l61 lab=node_early}
C {devices/lab_pin.sym} 280 280 0 0 {name=l62 lab=data}
C {devices/lab_pin.sym} 320 310 0 1 {name=l63 lab=tail}
C {devices/lab_pin.sym} 320 280 0 1 {name=l64 lab=VSS}
T {input pair} 270 325 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 280 0 0 {name=Min_data_b L=0.15 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 250 0 1 {name=l65 lab=node_late}
C {devices/lab_pin.sym} 580 280 0 0 {name=l66 lab=data_b}
C {devices/lab_pin.sym} 620 310 0 1 {name=l67 lab=tail}
C {devices/lab_pin.sym} 620 280 0 1 {name=l68 lab=VSS}
T {input pair} 570 325 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 280 0 0 {name=Mbridge L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 250 0 1 {name=l69 lab=node_early}
C {devices/lab_pin.sym} 880 280 0 0 {name=l70 lab=VDD}
C {devices/lab_pin.sym} 920 310 0 1 {name=l71 lab=node_late}
C {devices/lab_pin.sym} 920 280 0 1 {name=l72 lab=VSS}
T {keeps both sides discharging when DIV moves in evaluation} 870 325 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 280 0 0 {name=Mcross_n_early L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 250 0 1 {name=l73 lab=early_n}
C {devices/lab_pin.sym} 1180 280 0 0 {name=l74 lab=late_n}
C {devices/lab_pin.sym} 1220 310 0 1 {name=l75 lab=node_early}
C {devices/lab_pin.sym} 1220 280 0 1 {name=l76 lab=VSS}
T {small, light load on the outputs} 1170 325 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 280 0 0 {name=Mcross_n_late L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 250 0 1 {name=l77 lab=late_n}
C {devices/lab_pin.sym} 1480 280 0 0 {name=l78 lab=early_n}
C {devices/lab_pin.sym} 1520 310 0 1 {name=l79 lab=node_late}
C {devices/lab_pin.sym} 1520 280 0 1 {name=l80 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1800 280 0 0 {name=Mcross_p_early L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 310 0 1 {name=l81 lab=early_n}
C {devices/lab_pin.sym} 1780 280 0 0 {name=l82 lab=late_n}
C {devices/lab_pin.sym} 1820 250 0 1 {name=l83 lab=VDD}
C {devices/lab_pin.sym} 1820 280 0 1 {name=l84 lab=VDD}
T {small, light load on the outputs} 1770 325 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 500 0 0 {name=Mcross_p_late L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 530 0 1 {name=l85 lab=late_n}
C {devices/lab_pin.sym} -20 500 0 0 {name=l86 lab=early_n}
C {devices/lab_pin.sym} 20 470 0 1 {name=l87 lab=VDD}
C {devices/lab_pin.sym} 20 500 0 1 {name=l88 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 300 500 0 0 {name=Mpre_early L=0.15 W=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 530 0 1 {name=l89 lab=early_n}
C {devices/lab_pin.sym} 280 500 0 0 {name=l90 lab=clock}
C {devices/lab_pin.sym} 320 470 0 1 {name=l91 lab=VDD}
C {devices/lab_pin.sym} 320 500 0 1 {name=l92 lab=VDD}
T {precharge, 10 ns to finish} 270 545 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 500 0 0 {name=Mpre_late L=0.15 W=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 530 0 1 {name=l93 lab=late_n}
C {devices/lab_pin.sym} 580 500 0 0 {name=l94 lab=clock}
C {devices/lab_pin.sym} 620 470 0 1 {name=l95 lab=VDD}
C {devices/lab_pin.sym} 620 500 0 1 {name=l96 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 900 500 0 0 {name=Mpre_node_early L=0.15 W=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 530 0 1 {name=l97 lab=node_early}
C {devices/lab_pin.sym} 880 500 0 0 {name=l98 lab=clock}
C {devices/lab_pin.sym} 920 470 0 1 {name=l99 lab=VDD}
C {devices/lab_pin.sym} 920 500 0 1 {name=l100 lab=VDD}
T {precharge, 10 ns to finish} 870 545 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 500 0 0 {name=Mpre_node_late L=0.15 W=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 530 0 1 {name=l101 lab=node_late}
C {devices/lab_pin.sym} 1180 500 0 0 {name=l102 lab=clock}
C {devices/lab_pin.sym} 1220 470 0 1 {name=l103 lab=VDD}
C {devices/lab_pin.sym} 1220 500 0 1 {name=l104 lab=VDD}
T {OUTPUT LATCH} -40 660 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 760 0 0 {name=Mset_p1 L=0.15 W=0.65 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 790 0 1 {name=l105 lab=early_hold}
C {devices/lab_pin.sym} -20 760 0 0 {name=l106 lab=late_hold}
C {devices/lab_pin.sym} 20 730 0 1 {name=l107 lab=VDD}
C {devices/lab_pin.sym} 20 760 0 1 {name=l108 lab=VDD}
T {holds the decision through precharge} -30 805 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 760 0 0 {name=Mset_p2 L=0.15 W=0.65 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 790 0 1 {name=l109 lab=early_hold}
C {devices/lab_pin.sym} 280 760 0 0 {name=l110 lab=early_n}
C {devices/lab_pin.sym} 320 730 0 1 {name=l111 lab=VDD}
C {devices/lab_pin.sym} 320 760 0 1 {name=l112 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 600 760 0 0 {name=Mset_n1 L=0.15 W=0.65 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 730 0 1 {name=l113 lab=set_s1}
C {devices/lab_pin.sym} 580 760 0 0 {name=l114 lab=late_hold}
C {devices/lab_pin.sym} 620 790 0 1 {name=l115 lab=VSS}
C {devices/lab_pin.sym} 620 760 0 1 {name=l116 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 900 760 0 0 {name=Mset_n2 L=0.15 W=0.65 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 730 0 1 {name=l117 lab=early_hold}
C {devices/lab_pin.sym} 880 760 0 0 {name=l118 lab=early_n}
C {devices/lab_pin.sym} 920 790 0 1 {name=l119 lab=set_s1}
C {devices/lab_pin.sym} 920 760 0 1 {name=l120 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1200 760 0 0 {name=Mclear_p1 L=0.15 W=0.65 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 790 0 1 {name=l121 lab=late_hold}
C {devices/lab_pin.sym} 1180 760 0 0 {name=l122 lab=early_hold}
C {devices/lab_pin.sym} 1220 730 0 1 {name=l123 lab=VDD}
C {devices/lab_pin.sym} 1220 760 0 1 {name=l124 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1500 760 0 0 {name=Mclear_p2 L=0.15 W=0.65 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 790 0 1 {name=l125 lab=late_hold}
C {devices/lab_pin.sym} 1480 760 0 0 {name=l126 lab=late_n}
C {devices/lab_pin.sym} 1520 730 0 1 {name=l127 lab=VDD}
C {devices/lab_pin.sym} 1520 760 0 1 {name=l128 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1800 760 0 0 {name=Mclear_n1 L=0.15 W=0.65 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 730 0 1 {name=l129 lab=clear_s1}
C {devices/lab_pin.sym} 1780 760 0 0 {name=l130 lab=early_hold}
C {devices/lab_pin.sym} 1820 790 0 1 {name=l131 lab=VSS}
C {devices/lab_pin.sym} 1820 760 0 1 {name=l132 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 0 980 0 0 {name=Mclear_n2 L=0.15 W=0.65 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 950 0 1 {name=l133 lab=late_hold}
C {devices/lab_pin.sym} -20 980 0 0 {name=l134 lab=late_n}
C {devices/lab_pin.sym} 20 1010 0 1 {name=l135 lab=clear_s1}
C {devices/lab_pin.sym} 20 980 0 1 {name=l136 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 300 980 0 0 {name=Mout_p L=0.15 W=1.3 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 1010 0 1 {name=l137 lab=EARLY}
C {devices/lab_pin.sym} 280 980 0 0 {name=l138 lab=late_hold}
C {devices/lab_pin.sym} 320 950 0 1 {name=l139 lab=VDD}
C {devices/lab_pin.sym} 320 980 0 1 {name=l140 lab=VDD}
T {drives one logic input} 270 1025 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 980 0 0 {name=Mout_n L=0.15 W=0.65 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 950 0 1 {name=l141 lab=EARLY}
C {devices/lab_pin.sym} 580 980 0 0 {name=l142 lab=late_hold}
C {devices/lab_pin.sym} 620 1010 0 1 {name=l143 lab=VSS}
C {devices/lab_pin.sym} 620 980 0 1 {name=l144 lab=VSS}
C {devices/capa.sym} 900 980 0 0 {name=Cwire_early value=5f m=1}
C {devices/lab_pin.sym} 900 950 0 1 {name=l145 lab=EARLY}
C {devices/lab_pin.sym} 900 1010 0 1 {name=l146 lab=VSS}
T {wire estimate to the logic} 870 1025 0 0 0.15 0.15 {}
