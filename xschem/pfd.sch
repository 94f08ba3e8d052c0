v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -400 0 0 0 {name=p1 lab=REF}
C {devices/ipin.sym} -400 40 0 0 {name=p2 lab=DIV}
C {devices/opin.sym} -400 80 0 0 {name=p3 lab=UP}
C {devices/opin.sym} -400 120 0 0 {name=p4 lab=UPB}
C {devices/opin.sym} -400 160 0 0 {name=p5 lab=DN}
C {devices/opin.sym} -400 200 0 0 {name=p6 lab=DNB}
C {devices/iopin.sym} -400 240 0 0 {name=p7 lab=VDD}
C {devices/iopin.sym} -400 280 0 0 {name=p8 lab=VSS}
T {INPUT INVERTERS} -40 -300 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -200 0 0 {name=Mref_p L=0.15 W=1.3 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -170 0 1 {name=l1 lab=ref_b}
C {devices/lab_pin.sym} -20 -200 0 0 {name=l2 lab=REF}
C {devices/lab_pin.sym} 20 -230 0 1 {name=l3 lab=VDD}
C {devices/lab_pin.sym} 20 -200 0 1 {name=l4 lab=VDD}
T {same load on REF and DIV} -30 -155 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 -200 0 0 {name=Mref_n L=0.15 W=0.65 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 -230 0 1 {name=l5 lab=ref_b}
C {devices/lab_pin.sym} 280 -200 0 0 {name=l6 lab=REF}
C {devices/lab_pin.sym} 320 -170 0 1 {name=l7 lab=VSS}
C {devices/lab_pin.sym} 320 -200 0 1 {name=l8 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 600 -200 0 0 {name=Mdiv_p L=0.15 W=1.3 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 -170 0 1 {name=l9 lab=div_b}
C {devices/lab_pin.sym} 580 -200 0 0 {name=l10 lab=DIV}
C {devices/lab_pin.sym} 620 -230 0 1 {name=l11 lab=VDD}
C {devices/lab_pin.sym} 620 -200 0 1 {name=l12 lab=VDD}
T {same load on REF and DIV} 570 -155 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 -200 0 0 {name=Mdiv_n L=0.15 W=0.65 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 -230 0 1 {name=l13 lab=div_b}
C {devices/lab_pin.sym} 880 -200 0 0 {name=l14 lab=DIV}
C {devices/lab_pin.sym} 920 -170 0 1 {name=l15 lab=VSS}
C {devices/lab_pin.sym} 920 -200 0 1 {name=l16 lab=VSS}
T {UP STATE} -40 -40 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 60 0 0 {name=Mup_in_p1 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 90 0 1 {name=l17 lab=up_input}
C {devices/lab_pin.sym} -20 60 0 0 {name=l18 lab=up_n}
C {devices/lab_pin.sym} 20 30 0 1 {name=l19 lab=VDD}
C {devices/lab_pin.sym} 20 60 0 1 {name=l20 lab=VDD}
T {edge path, 2-high stack} -30 105 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 60 0 0 {name=Mup_in_p2 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 90 0 1 {name=l21 lab=up_input}
C {devices/lab_pin.sym} 280 60 0 0 {name=l22 lab=ref_b}
C {devices/lab_pin.sym} 320 30 0 1 {name=l23 lab=VDD}
C {devices/lab_pin.sym} 320 60 0 1 {name=l24 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 600 60 0 0 {name=Mup_in_n1 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 30 0 1 {name=l25 lab=up_in_s1}
C {devices/lab_pin.sym} 580 60 0 0 {name=l26 lab=up_n}
C {devices/lab_pin.sym} 620 90 0 1 {name=l27 lab=VSS}
C {devices/lab_pin.sym} 620 60 0 1 {name=l28 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 900 60 0 0 {name=Mup_in_n2 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 30 0 1 {name=l29 lab=up_input}
C {devices/lab_pin.sym} 880 60 0 0 {name=l30 lab=ref_b}
C {devices/lab_pin.sym} 920 90 0 1 {name=l31 lab=up_in_s1}
C {devices/lab_pin.sym} 920 60 0 1 {name=l32 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1200 60 0 0 {name=Mup_set_p1 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 90 0 1 {name=l33 lab=up_latch}
C {devices/lab_pin.sym} 1180 60 0 0 {name=l34 lab=up_latch_b}
C {devices/lab_pin.sym} 1220 30 0 1 {name=l35 lab=VDD}
C {devices/lab_pin.sym} 1220 60 0 1 {name=l36 lab=VDD}
T {latch, 2-high stack} 1170 105 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 60 0 0 {name=Mup_set_p2 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 90 0 1 {name=l37 lab=up_latch}
C {devices/lab_pin.sym} 1480 60 0 0 {name=l38 lab=up_input}
C {devices/lab_pin.sym} 1520 30 0 1 {name=l39 lab=VDD}
C {devices/lab_pin.sym} 1520 60 0 1 {name=l40 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1800 60 0 0 {name=Mup_set_n1 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 30 0 1 {name=l41 lab=up_set_s1}
C {devices/lab_pin.sym} 1780 60 0 0 {name=l42 lab=up_latch_b}
C {devices/lab_pin.sym} 1820 90 0 1 {name=l43 lab=VSS}
C {devices/lab_pin.sym} 1820 60 0 1 {name=l44 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2100 60 0 0 {name=Mup_set_n2 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2120 30 0 1 {name=l45 lab=up_latch}
C {devices/lab_pin.sym} 2080 60 0 0 {name=l46 lab=up_input}
C {devices/lab_pin.sym} 2120 90 0 1 {name=l47 lab=up_set_s1}
C {devices/lab_pin.sym} 2120 60 0 1 {name=l48 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 0 280 0 0 {name=Mup_clr_p1 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 310 0 1 {name=l49 lab=up_latch_b}
C {devices/lab_pin.sym} -20 280 0 0 {name=l50 lab=up_latch}
C {devices/lab_pin.sym} 20 250 0 1 {name=l51 lab=VDD}
C {devices/lab_pin.sym} 20 280 0 1 {name=l52 lab=VDD}
T {latch, 2-high stack} -30 325 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 280 0 0 {name=Mup_clr_p2 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 310 0 1 {name=l53 lab=up_latch_b}
C {devices/lab_pin.sym} 280 280 0 0 {name=l54 lab=reset_delayed_n}
C {devices/lab_pin.sym} 320 250 0 1 {name=l55 lab=VDD}
C {devices/lab_pin.sym} 320 280 0 1 {name=l56 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 600 280 0 0 {name=Mup_clr_n1 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 250 0 1 {name=l57 lab=up_clr_s1}
C {devices/lab_pin.sym} 580 280 0 0 {name=l58 lab=up_latch}
C {devices/lab_pin.sym} 620 310 0 1 {name=l59 lab=VSS}
C {devices/lab_pin.sym} 620 280 0 1 {name=l60 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 900 280 0 0 {name=Mup_clr_n2 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 250 0 1 {name=l61 lab=up_latch_b}
C {devices/lab_pin.sym} 880 280 0 0 {name=l62 lab=reset_delayed_n}
C {devices/lab_pin.sym} 920 310 0 1 {name=l63 lab=up_clr_s1}
C {devices/lab_pin.sym} 920 280 0 1 {name=l64 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1200 280 0 0 {name=Mup_out_p1 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 310 0 1 {name=l65 lab=up_n}
C {devices/lab_pin.sym} 1180 280 0 0 {name=l66 lab=reset_delayed_n}
C {devices/lab_pin.sym} 1220 250 0 1 {name=l67 lab=VDD}
C {devices/lab_pin.sym} 1220 280 0 1 {name=l68 lab=VDD}
T {wider nfets for the 3-high stack} 1170 325 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 280 0 0 {name=Mup_out_p2 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 310 0 1 {name=l69 lab=up_n}
C {devices/lab_pin.sym} 1480 280 0 0 {name=l70 lab=up_latch}
C {devices/lab_pin.sym} 1520 250 0 1 {name=l71 lab=VDD}
C {devices/lab_pin.sym} 1520 280 0 1 {name=l72 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1800 280 0 0 {name=Mup_out_p3 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 310 0 1 {name=l73 lab=up_n}
C {devices/lab_pin.sym} 1780 280 0 0 {name=l74 lab=up_input}
C {devices/lab_pin.sym} 1820 250 0 1 {name=l75 lab=VDD}
C {devices/lab_pin.sym} 1820 280 0 1 {name=l76 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 2100 280 0 0 {name=Mup_out_n1 L=0.15 W=1.3 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2120 250 0 1 {name=l77 lab=up_out_s1}
C {devices/lab_pin.sym} 2080 280 0 0 {name=l78 lab=reset_delayed_n}
C {devices/lab_pin.sym} 2120 310 0 1 {name=l79 lab=VSS}
C {devices/lab_pin.sym} 2120 280 0 1 {name=l80 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 0 500 0 0 {name=Mup_out_n2 L=0.15 W=1.3 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 470 0 1 {name=l81 lab=up_out_s2}
C {devices/lab_pin.sym} -20 500 0 0 {name=l82 lab=up_latch}
C {devices/lab_pin.sym} 20 530 0 1 {name=l83 lab=up_out_s1}
C {devices/lab_pin.sym} 20 500 0 1 {name=l84 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 300 500 0 0 {name=Mup_out_n3 L=0.15 W=1.3 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 470 0 1 {name=l85 lab=up_n}
C {devices/lab_pin.sym} 280 500 0 0 {name=l86 lab=up_input}
C {devices/lab_pin.sym} 320 530 0 1 {name=l87 lab=up_out_s2}
C {devices/lab_pin.sym} 320 500 0 1 {name=l88 lab=VSS}
T {DOWN STATE} -40 660 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 760 0 0 {name=Mdn_in_p1 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 790 0 1 {name=l89 lab=dn_input}
C {devices/lab_pin.sym} -20 760 0 0 {name=l90 lab=dn_n}
C {devices/lab_pin.sym} 20 730 0 1 {name=l91 lab=VDD}
C {devices/lab_pin.sym} 20 760 0 1 {name=l92 lab=VDD}
T {edge path, 2-high stack} -30 805 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 760 0 0 {name=Mdn_in_p2 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 790 0 1 {name=l93 lab=dn_input}
C {devices/lab_pin.sym} 280 760 0 0 {name=l94 lab=div_b}
C {devices/lab_pin.sym} 320 730 0 1 {name=l95 lab=VDD}
C {devices/lab_pin.sym} 320 760 0 1 {name=l96 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 600 760 0 0 {name=Mdn_in_n1 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 730 0 1 {name=l97 lab=dn_in_s1}
C {devices/lab_pin.sym} 580 760 0 0 {name=l98 lab=dn_n}
C {devices/lab_pin.sym} 620 790 0 1 {name=l99 lab=VSS}
C {devices/lab_pin.sym} 620 760 0 1 {name=l100 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 900 760 0 0 {name=Mdn_in_n2 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 730 0 1 {name=l101 lab=dn_input}
C {devices/lab_pin.sym} 880 760 0 0 {name=l102 lab=div_b}
C {devices/lab_pin.sym} 920 790 0 1 {name=l103 lab=dn_in_s1}
C {devices/lab_pin.sym} 920 760 0 1 {name=l104 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1200 760 0 0 {name=Mdn_set_p1 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 790 0 1 {name=l105 lab=dn_latch}
C {devices/lab_pin.sym} 1180 760 0 0 {name=l106 lab=dn_latch_b}
C {devices/lab_pin.sym} 1220 730 0 1 {name=l107 lab=VDD}
C {devices/lab_pin.sym} 1220 760 0 1 {name=l108 lab=VDD}
T {latch, 2-high stack} 1170 805 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 760 0 0 {name=Mdn_set_p2 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 790 0 1 {name=l109 lab=dn_latch}
C {devices/lab_pin.sym} 1480 760 0 0 {name=l110 lab=dn_input}
C {devices/lab_pin.sym} 1520 730 0 1 {name=l111 lab=VDD}
C {devices/lab_pin.sym} 1520 760 0 1 {name=l112 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1800 760 0 0 {name=Mdn_set_n1 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 730 0 1 {name=l113 lab=dn_set_s1}
C {devices/lab_pin.sym} 1780 760 0 0 {name=l114 lab=dn_latch_b}
C {devices/lab_pin.sym} 1820 790 0 1 {name=l115 lab=VSS}
C {devices/lab_pin.sym} 1820 760 0 1 {name=l116 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2100 760 0 0 {name=Mdn_set_n2 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2120 730 0 1 {name=l117 lab=dn_latch}
C {devices/lab_pin.sym} 2080 760 0 0 {name=l118 lab=dn_input}
C {devices/lab_pin.sym} 2120 790 0 1 {name=l119 lab=dn_set_s1}
C {devices/lab_pin.sym} 2120 760 0 1 {name=l120 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 0 980 0 0 {name=Mdn_clr_p1 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1010 0 1 {name=l121 lab=dn_latch_b}
C {devices/lab_pin.sym} -20 980 0 0 {name=l122 lab=dn_latch}
C {devices/lab_pin.sym} 20 950 0 1 {name=l123 lab=VDD}
C {devices/lab_pin.sym} 20 980 0 1 {name=l124 lab=VDD}
T {latch, 2-high stack} -30 1025 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 980 0 0 {name=Mdn_clr_p2 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 1010 0 1 {name=l125 lab=dn_latch_b}
C {devices/lab_pin.sym} 280 980 0 0 {name=l126 lab=reset_delayed_n}
C {devices/lab_pin.sym} 320 950 0 1 {name=l127 lab=VDD}
C {devices/lab_pin.sym} 320 980 0 1 {name=l128 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 600 980 0 0 {name=Mdn_clr_n1 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 950 0 1 {name=l129 lab=dn_clr_s1}
C {devices/lab_pin.sym} 580 980 0 0 {name=l130 lab=dn_latch}
C {devices/lab_pin.sym} 620 1010 0 1 {name=l131 lab=VSS}
C {devices/lab_pin.sym} 620 980 0 1 {name=l132 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 900 980 0 0 {name=Mdn_clr_n2 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 950 0 1 {name=l133 lab=dn_latch_b}
C {devices/lab_pin.sym} 880 980 0 0 {name=l134 lab=reset_delayed_n}
C {devices/lab_pin.sym} 920 1010 0 1 {name=l135 lab=dn_clr_s1}
C {devices/lab_pin.sym} 920 980 0 1 {name=l136 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1200 980 0 0 {name=Mdn_out_p1 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 1010 0 1 {name=l137 lab=dn_n}
C {devices/lab_pin.sym} 1180 980 0 0 {name=l138 lab=reset_delayed_n}
C {devices/lab_pin.sym} 1220 950 0 1 {name=l139 lab=VDD}
C {devices/lab_pin.sym} 1220 980 0 1 {name=l140 lab=VDD}
T {wider nfets for the 3-high stack} 1170 1025 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 980 0 0 {name=Mdn_out_p2 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 1010 0 1 {name=l141 lab=dn_n}
C {devices/lab_pin.sym} 1480 980 0 0 {name=l142 lab=dn_latch}
C {devices/lab_pin.sym} 1520 950 0 1 {name=l143 lab=VDD}
C {devices/lab_pin.sym} 1520 980 0 1 {name=l144 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1800 980 0 0 {name=Mdn_out_p3 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 1010 0 1 {name=l145 lab=dn_n}
C {devices/lab_pin.sym} 1780 980 0 0 {name=l146 lab=dn_input}
C {devices/lab_pin.sym} 1820 950 0 1 {name=l147 lab=VDD}
C {devices/lab_pin.sym} 1820 980 0 1 {name=l148 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 2100 980 0 0 {name=Mdn_out_n1 L=0.15 W=1.3 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2120 950 0 1 {name=l149 lab=dn_out_s1}
C {devices/lab_pin.sym} 2080 980 0 0 {name=l150 lab=reset_delayed_n}
C {devices/lab_pin.sym} 2120 1010 0 1 {name=l151 lab=VSS}
C {devices/lab_pin.sym} 2120 980 0 1 {name=l152 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 0 1200 0 0 {name=Mdn_out_n2 L=0.15 W=1.3 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1170 0 1 {name=l153 lab=dn_out_s2}
C {devices/lab_pin.sym} -20 1200 0 0 {name=l154 lab=dn_latch}
C {devices/lab_pin.sym} 20 1230 0 1 {name=l155 lab=dn_out_s1}
C {devices/lab_pin.sym} 20 1200 0 1 {name=l156 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 300 1200 0 0 {name=Mdn_out_n3 L=0.15 W=1.3 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 1170 0 1 {name=l157 lab=dn_n}
C {devices/lab_pin.sym} 280 1200 0 0 {name=l158 lab=dn_input}
C {devices/lab_pin.sym} 320 1230 0 1 {name=l159 lab=dn_out_s2}
C {devices/lab_pin.sym} 320 1200 0 1 {name=l160 lab=VSS}
T {RESET AND DELAY} -40 1360 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1460 0 0 {name=Mup_done_p1 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1490 0 1 {name=l161 lab=up_done_n}
C {devices/lab_pin.sym} -20 1460 0 0 {name=l162 lab=up_latch}
C {devices/lab_pin.sym} 20 1430 0 1 {name=l163 lab=VDD}
C {devices/lab_pin.sym} 20 1460 0 1 {name=l164 lab=VDD}
T {side active} -30 1505 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 1460 0 0 {name=Mup_done_p2 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 1490 0 1 {name=l165 lab=up_done_n}
C {devices/lab_pin.sym} 280 1460 0 0 {name=l166 lab=up_input}
C {devices/lab_pin.sym} 320 1430 0 1 {name=l167 lab=VDD}
C {devices/lab_pin.sym} 320 1460 0 1 {name=l168 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 600 1460 0 0 {name=Mup_done_n1 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 1430 0 1 {name=l169 lab=up_done_s1}
C {devices/lab_pin.sym} 580 1460 0 0 {name=l170 lab=up_latch}
C {devices/lab_pin.sym} 620 1490 0 1 {name=l171 lab=VSS}
C {devices/lab_pin.sym} 620 1460 0 1 {name=l172 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 900 1460 0 0 {name=Mup_done_n2 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 1430 0 1 {name=l173 lab=up_done_n}
C {devices/lab_pin.sym} 880 1460 0 0 {name=l174 lab=up_input}
C {devices/lab_pin.sym} 920 1490 0 1 {name=l175 lab=up_done_s1}
C {devices/lab_pin.sym} 920 1460 0 1 {name=l176 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1200 1460 0 0 {name=Mup_done_p L=0.15 W=1.3 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 1490 0 1 {name=l177 lab=up_done}
C {devices/lab_pin.sym} 1180 1460 0 0 {name=l178 lab=up_done_n}
C {devices/lab_pin.sym} 1220 1430 0 1 {name=l179 lab=VDD}
C {devices/lab_pin.sym} 1220 1460 0 1 {name=l180 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1500 1460 0 0 {name=Mup_done_n L=0.15 W=0.65 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 1430 0 1 {name=l181 lab=up_done}
C {devices/lab_pin.sym} 1480 1460 0 0 {name=l182 lab=up_done_n}
C {devices/lab_pin.sym} 1520 1490 0 1 {name=l183 lab=VSS}
C {devices/lab_pin.sym} 1520 1460 0 1 {name=l184 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1800 1460 0 0 {name=Mdn_done_p1 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 1490 0 1 {name=l185 lab=dn_done_n}
C {devices/lab_pin.sym} 1780 1460 0 0 {name=l186 lab=dn_latch}
C {devices/lab_pin.sym} 1820 1430 0 1 {name=l187 lab=VDD}
C {devices/lab_pin.sym} 1820 1460 0 1 {name=l188 lab=VDD}
T {side active} 1770 1505 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 2100 1460 0 0 {name=Mdn_done_p2 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2120 1490 0 1 {name=l189 lab=dn_done_n}
C {devices/lab_pin.sym} 2080 1460 0 0 {name=l190 lab=dn_input}
C {devices/lab_pin.sym} 2120 1430 0 1 {name=l191 lab=VDD}
C {devices/lab_pin.sym} 2120 1460 0 1 {name=l192 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 0 1680 0 0 {name=Mdn_done_n1 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1650 0 1 {name=l193 lab=dn_done_s1}
C {devices/lab_pin.sym} -20 1680 0 0 {name=l194 lab=dn_latch}
C {devices/lab_pin.sym} 20 1710 0 1 {name=l195 lab=VSS}
C {devices/lab_pin.sym} 20 1680 0 1 {name=l196 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 300 1680 0 0 {name=Mdn_done_n2 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 1650 0 1 {name=l197 lab=dn_done_n}
C {devices/lab_pin.sym} 280 1680 0 0 {name=l198 lab=dn_input}
C {devices/lab_pin.sym} 320 1710 0 1 {name=l199 lab=dn_done_s1}
C {devices/lab_pin.sym} 320 1680 0 1 {name=l200 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 600 1680 0 0 {name=Mdn_done_p L=0.15 W=1.3 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 1710 0 1 {name=l201 lab=dn_done}
C {devices/lab_pin.sym} 580 1680 0 0 {name=l202 lab=dn_done_n}
C {devices/lab_pin.sym} 620 1650 0 1 {name=l203 lab=VDD}
C {devices/lab_pin.sym} 620 1680 0 1 {name=l204 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 900 1680 0 0 {name=Mdn_done_n L=0.15 W=0.65 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 1650 0 1 {name=l205 lab=dn_done}
C {devices/lab_pin.sym} 880 1680 0 0 {name=l206 lab=dn_done_n}
C {devices/lab_pin.sym} 920 1710 0 1 {name=l207 lab=VSS}
C {devices/lab_pin.sym} 920 1680 0 1 {name=l208 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1200 1680 0 0 {name=Mreset_pa L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 1710 0 1 {name=l209 lab=reset_n}
C {devices/lab_pin.sym} 1180 1680 0 0 {name=l210 lab=up_done}
C {devices/lab_pin.sym} 1220 1650 0 1 {name=l211 lab=VDD}
C {devices/lab_pin.sym} 1220 1680 0 1 {name=l212 lab=VDD}
T {split stack keeps UP and DN alike} 1170 1725 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 1680 0 0 {name=Mreset_pb L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 1710 0 1 {name=l213 lab=reset_n}
C {devices/lab_pin.sym} 1480 1680 0 0 {name=l214 lab=dn_done}
C {devices/lab_pin.sym} 1520 1650 0 1 {name=l215 lab=VDD}
C {devices/lab_pin.sym} 1520 1680 0 1 {name=l216 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1800 1680 0 0 {name=Mreset_na1 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 1650 0 1 {name=l217 lab=reset_n}
C {devices/lab_pin.sym} 1780 1680 0 0 {name=l218 lab=up_done}
C {devices/lab_pin.sym} 1820 1710 0 1 {name=l219 lab=reset_sa}
C {devices/lab_pin.sym} 1820 1680 0 1 {name=l220 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2100 1680 0 0 {name=Mreset_nb1 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2120 1650 0 1 {name=l221 lab=reset_sa}
C {devices/lab_pin.sym} 2080 1680 0 0 {name=l222 lab=dn_done}
C {devices/lab_pin.sym} 2120 1710 0 1 {name=l223 lab=VSS}
C {devices/lab_pin.sym} 2120 1680 0 1 {name=l224 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 0 1900 0 0 {name=Mreset_nb2 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1870 0 1 {name=l225 lab=reset_n}
C {devices/lab_pin.sym} -20 1900 0 0 {name=l226 lab=dn_done}
C {devices/lab_pin.sym} 20 1930 0 1 {name=l227 lab=reset_sb}
C {devices/lab_pin.sym} 20 1900 0 1 {name=l228 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 300 1900 0 0 {name=Mreset_na2 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 1870 0 1 {name=l229 lab=reset_sb}
C {devices/lab_pin.sym} 280 1900 0 0 {name=l230 lab=up_done}
C {devices/lab_pin.sym} 320 1930 0 1 {name=l231 lab=VSS}
C {devices/lab_pin.sym} 320 1900 0 1 {name=l232 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 600 1900 0 0 {name=Mdelay1_p L=0.15 W=3 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 1930 0 1 {name=l233 lab=reset_delay}
C {devices/lab_pin.sym} 580 1900 0 0 {name=l234 lab=reset_n}
C {devices/lab_pin.sym} 620 1870 0 1 {name=l235 lab=VDD}
C {devices/lab_pin.sym} 620 1900 0 1 {name=l236 lab=VDD}
T {sets the reset pulse} 570 1945 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 1900 0 0 {name=Mdelay1_n L=0.15 W=1.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 1870 0 1 {name=l237 lab=reset_delay}
C {devices/lab_pin.sym} 880 1900 0 0 {name=l238 lab=reset_n}
C {devices/lab_pin.sym} 920 1930 0 1 {name=l239 lab=VSS}
C {devices/lab_pin.sym} 920 1900 0 1 {name=l240 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1200 1900 0 0 {name=Mdelay2_p L=0.15 W=3 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 1930 0 1 {name=l241 lab=reset_delayed_n}
C {devices/lab_pin.sym} 1180 1900 0 0 {name=l242 lab=reset_delay}
C {devices/lab_pin.sym} 1220 1870 0 1 {name=l243 lab=VDD}
C {devices/lab_pin.sym} 1220 1900 0 1 {name=l244 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1500 1900 0 0 {name=Mdelay2_n L=0.15 W=1.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 1870 0 1 {name=l245 lab=reset_delayed_n}
C {devices/lab_pin.sym} 1480 1900 0 0 {name=l246 lab=reset_delay}
C {devices/lab_pin.sym} 1520 1930 0 1 {name=l247 lab=VSS}
C {devices/lab_pin.sym} 1520 1900 0 1 {name=l248 lab=VSS}
T {OUTPUT DRIVERS} -40 2060 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 2160 0 0 {name=Mup_pass_n L=0.15 W=0.65 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 2130 0 1 {name=l249 lab=up_passed}
C {devices/lab_pin.sym} -20 2160 0 0 {name=l250 lab=VDD}
C {devices/lab_pin.sym} 20 2190 0 1 {name=l251 lab=up_n}
C {devices/lab_pin.sym} 20 2160 0 1 {name=l252 lab=VSS}
T {matches one inverter delay} -30 2205 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 2160 0 0 {name=Mup_pass_p L=0.15 W=1.3 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 2190 0 1 {name=l253 lab=up_passed}
C {devices/lab_pin.sym} 280 2160 0 0 {name=l254 lab=VSS}
C {devices/lab_pin.sym} 320 2130 0 1 {name=l255 lab=up_n}
C {devices/lab_pin.sym} 320 2160 0 1 {name=l256 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 600 2160 0 0 {name=Mup_drive_p L=0.15 W=0.7 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 2190 0 1 {name=l257 lab=UP}
C {devices/lab_pin.sym} 580 2160 0 0 {name=l258 lab=up_passed}
C {devices/lab_pin.sym} 620 2130 0 1 {name=l259 lab=VDD}
C {devices/lab_pin.sym} 620 2160 0 1 {name=l260 lab=VDD}
T {slow rise: steering switch opens after VP switch closes} 570 2205 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 2160 0 0 {name=Mup_drive_n L=0.15 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 2130 0 1 {name=l261 lab=UP}
C {devices/lab_pin.sym} 880 2160 0 0 {name=l262 lab=up_passed}
C {devices/lab_pin.sym} 920 2190 0 1 {name=l263 lab=VSS}
C {devices/lab_pin.sym} 920 2160 0 1 {name=l264 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1200 2160 0 0 {name=Mupb_pre_p L=0.15 W=1.3 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 2190 0 1 {name=l265 lab=up_mid}
C {devices/lab_pin.sym} 1180 2160 0 0 {name=l266 lab=up_n}
C {devices/lab_pin.sym} 1220 2130 0 1 {name=l267 lab=VDD}
C {devices/lab_pin.sym} 1220 2160 0 1 {name=l268 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1500 2160 0 0 {name=Mupb_pre_n L=0.15 W=0.65 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 2130 0 1 {name=l269 lab=up_mid}
C {devices/lab_pin.sym} 1480 2160 0 0 {name=l270 lab=up_n}
C {devices/lab_pin.sym} 1520 2190 0 1 {name=l271 lab=VSS}
C {devices/lab_pin.sym} 1520 2160 0 1 {name=l272 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1800 2160 0 0 {name=Mupb_drive_p L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 2190 0 1 {name=l273 lab=UPB}
C {devices/lab_pin.sym} 1780 2160 0 0 {name=l274 lab=up_mid}
C {devices/lab_pin.sym} 1820 2130 0 1 {name=l275 lab=VDD}
C {devices/lab_pin.sym} 1820 2160 0 1 {name=l276 lab=VDD}
T {drives the VP switch} 1770 2205 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 2160 0 0 {name=Mupb_drive_n L=0.15 W=3 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2120 2130 0 1 {name=l277 lab=UPB}
C {devices/lab_pin.sym} 2080 2160 0 0 {name=l278 lab=up_mid}
C {devices/lab_pin.sym} 2120 2190 0 1 {name=l279 lab=VSS}
C {devices/lab_pin.sym} 2120 2160 0 1 {name=l280 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 0 2380 0 0 {name=Mdn_pass_n L=0.15 W=0.65 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 2350 0 1 {name=l281 lab=dn_passed}
C {devices/lab_pin.sym} -20 2380 0 0 {name=l282 lab=VDD}
C {devices/lab_pin.sym} 20 2410 0 1 {name=l283 lab=dn_n}
C {devices/lab_pin.sym} 20 2380 0 1 {name=l284 lab=VSS}
T {matches one inverter delay} -30 2425 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 2380 0 0 {name=Mdn_pass_p L=0.15 W=1.3 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 2410 0 1 {name=l285 lab=dn_passed}
C {devices/lab_pin.sym} 280 2380 0 0 {name=l286 lab=VSS}
C {devices/lab_pin.sym} 320 2350 0 1 {name=l287 lab=dn_n}
C {devices/lab_pin.sym} 320 2380 0 1 {name=l288 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 600 2380 0 0 {name=Mdn_drive_p L=0.15 W=3 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 2410 0 1 {name=l289 lab=DN}
C {devices/lab_pin.sym} 580 2380 0 0 {name=l290 lab=dn_passed}
C {devices/lab_pin.sym} 620 2350 0 1 {name=l291 lab=VDD}
C {devices/lab_pin.sym} 620 2380 0 1 {name=l292 lab=VDD}
T {drives the VP switch} 570 2425 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 2380 0 0 {name=Mdn_drive_n L=0.15 W=0.7 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 2350 0 1 {name=l293 lab=DN}
C {devices/lab_pin.sym} 880 2380 0 0 {name=l294 lab=dn_passed}
C {devices/lab_pin.sym} 920 2410 0 1 {name=l295 lab=VSS}
C {devices/lab_pin.sym} 920 2380 0 1 {name=l296 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1200 2380 0 0 {name=Mdnb_pre_p L=0.15 W=1.3 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 2410 0 1 {name=l297 lab=dn_mid}
C {devices/lab_pin.sym} 1180 2380 0 0 {name=l298 lab=dn_n}
C {devices/lab_pin.sym} 1220 2350 0 1 {name=l299 lab=VDD}
C {devices/lab_pin.sym} 1220 2380 0 1 {name=l300 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1500 2380 0 0 {name=Mdnb_pre_n L=0.15 W=0.65 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 2350 0 1 {name=l301 lab=dn_mid}
C {devices/lab_pin.sym} 1480 2380 0 0 {name=l302 lab=dn_n}
C {devices/lab_pin.sym} 1520 2410 0 1 {name=l303 lab=VSS}
C {devices/lab_pin.sym} 1520 2380 0 1 {name=l304 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1800 2380 0 0 {name=Mdnb_drive_p L=0.15 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 2410 0 1 {name=l305 lab=DNB}
C {devices/lab_pin.sym} 1780 2380 0 0 {name=l306 lab=dn_mid}
C {devices/lab_pin.sym} 1820 2350 0 1 {name=l307 lab=VDD}
C {devices/lab_pin.sym} 1820 2380 0 1 {name=l308 lab=VDD}
T {slow fall: steering switch opens after VP switch closes} 1770 2425 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 2380 0 0 {name=Mdnb_drive_n L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2120 2350 0 1 {name=l309 lab=DNB}
C {devices/lab_pin.sym} 2080 2380 0 0 {name=l310 lab=dn_mid}
C {devices/lab_pin.sym} 2120 2410 0 1 {name=l311 lab=VSS}
C {devices/lab_pin.sym} 2120 2380 0 1 {name=l312 lab=VSS}
T {WIRE LOADS} -40 2540 0 0 0.4 0.4 {}
C {devices/capa.sym} 0 2640 0 0 {name=Cwire_up value=2f m=1}
C {devices/lab_pin.sym} 0 2610 0 1 {name=l313 lab=UP}
C {devices/lab_pin.sym} 0 2670 0 1 {name=l314 lab=VSS}
T {wire estimate to the pump} -30 2685 0 0 0.15 0.15 {}
C {devices/capa.sym} 300 2640 0 0 {name=Cwire_upb value=2f m=1}
C {devices/lab_pin.sym} 300 2610 0 1 {name=l315 lab=UPB}
C {devices/lab_pin.sym} 300 2670 0 1 {name=l316 lab=VSS}
T {wire estimate to the pump} 270 2685 0 0 0.15 0.15 {}
C {devices/capa.sym} 600 2640 0 0 {name=Cwire_dn value=2f m=1}
C {devices/lab_pin.sym} 600 2610 0 1 {name=l317 lab=DN}
C {devices/lab_pin.sym} 600 2670 0 1 {name=l318 lab=VSS}
T {wire estimate to the pump} 570 2685 0 0 0.15 0.15 {}
C {devices/capa.sym} 900 2640 0 0 {name=Cwire_dnb value=2f m=1}
C {devices/lab_pin.sym} 900 2610 0 1 {name=l319 lab=DNB}
C {devices/lab_pin.sym} 900 2670 0 1 {name=l320 lab=VSS}
T {wire estimate to the pump} 870 2685 0 0 0.15 0.15 {}
